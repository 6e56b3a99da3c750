import math
import re

from corner import Corner, simulate
from netlists import gm_lengths
from model import measure, spice

BOLTZMANN_OVER_Q = 8.617333e-5

# codes 0 and 31 are the ends of the trim range, printed with a suffix
CODES = {16: "", 0: "_code0", 31: "_code31"}

# peak swing per side at node mid for a 100 mV input, 0.6 of the input split over two sides
SWING_V = 0.03

STACK = {"xtailp": "p", "xpairp": "p", "xcascp": "n", "xloadp": "n",
         "xtailn": "p", "xpairn": "p", "xcascn": "n", "xloadn": "n"}

corner = Corner()
lrd = gm_lengths()
thermal_voltage = BOLTZMANN_OVER_Q * (corner.temp + 273.15)

netlist = f"""
vsup vdd 0 {{vdd}}
.param code=16

* two bias and trim sets, because one trim cell has only two unit legs of each kind
xbias1 vdd vcm iref1 g_in c_in vdd 0 bias
xtrim1 t0 t1 t2 t3 t4 iref1 gs1 gl1 ga1 ga2 gb1 gb2 cs1 cl1 ca1 ca2 cb1 cb2 vdd 0 trim
xbias2 vdd vcm2 iref2 g_in2 c_in2 vdd 0 bias
xtrim2 t0 t1 t2 t3 t4 iref2 gs2 gl2 ga3 ga4 gb3 gb4 cs2 cl2 ca3 ca4 cb3 cb4 vdd 0 trim
xspare2 vdd g_in2 c_in2 ga4 gb3 gb4 ca4 cb3 cb4 spare_load
"""
for bit in range(5):
    netlist += f"vt{bit} t{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}\n"

netlist += f"""
* idle bias legs, each into a diode as a gm bias mirror would take it
.subckt spare_load vdd {' '.join(f'p{index}' for index in range(8))}
""" + "".join(f"xd{index} p{index} p{index} vdd vdd sg13_lv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
              for index in range(8)) + f""".ends spare_load

* unit gm into a differential short, also the noise run
vinu diffu 0 dc 0 ac 1
einpu inpu vcm diffu 0 0.5
einnu innu vcm diffu 0 -0.5
vddgu vddgu 0 {{vdd}}
vddcu vddcu 0 {{vdd}}
xgu inpu innu outpu outnu cmcu gs1 vddgu 0 gm lrd={lrd['unit']}
xcu outpu outnu vcm cmcu cs1 vddcu 0 cmfb
vopu outpu vcm 0
vonu outnu vcm 0
* noiseless transresistance of 1 megohm on the differential output current
hnoise noutu 0 poly(2) vopu vonu 0 0.5meg -0.5meg

* unit gm output conductance, outputs driven differentially
xgo vcm vcm outpo outno cmco gl1 vdd 0 gm lrd={lrd['unit']}
xco outpo outno vcm cmco cl1 vdd 0 cmfb
vopo outpo vcm dc 0 ac 0.5
vono outno vcm dc 0 ac 0.5 180

* gyrator gm
ving diffg 0 dc 0 ac 1
einpg inpg vcm diffg 0 0.5
einng inng vcm diffg 0 -0.5
xgg inpg inng outpg outng cmcg ga1 vdd 0 gm lrd={lrd['gyrator']}
xcg outpg outng vcm cmcg ca1 vdd 0 cmfb
vopg outpg vcm 0
vong outng vcm 0

* gyrator gm with its outputs held apart by the swing, for the stack margins
vswing swing 0 dc {SWING_V * 2}
xgs vcm vcm outps outns cmcs ga2 vdd 0 gm lrd={lrd['gyrator']}
xcs outps outns vcm cmcs ca2 vdd 0 cmfb
eswp outps mids swing 0 0.5
eswn mids outns swing 0 0.5

* input gm, untrimmed
vini diffi 0 dc 0 ac 1
einpi inpi vcm diffi 0 0.5
einni inni vcm diffi 0 -0.5
xgi inpi inni outpi outni cmci g_in vdd 0 gm lrd={lrd['in']}
xci outpi outni vcm cmci c_in vdd 0 cmfb
vopi outpi vcm 0
voni outni vcm 0

* common-mode loops, broken at the cmfb sense inputs by a series source in each
* k equal loops on one node with 3 pF per side act as one loop with 3 pF / k per side
"""

# loop fixture: suffix, gm and cmfb bias legs, gm sizing, capacitance per side
for suffix, gm_leg, cm_leg, sizing, load in (("l1", "gs2", "cs2", "unit", "3p"), ("l3", "gl2", "cl2", "unit", "1p"),
                                             ("y3", "ga3", "ca3", "gyrator", "1p")):
    netlist += f"""
xg{suffix} vcm vcm outp{suffix} outn{suffix} cmc{suffix} {gm_leg} vdd 0 gm lrd={lrd[sizing]}
xc{suffix} senp{suffix} senn{suffix} vcm cmc{suffix} {cm_leg} vdd 0 cmfb
vip{suffix} senp{suffix} outp{suffix} dc 0 ac 1
vin{suffix} senn{suffix} outn{suffix} dc 0 ac 1
cp{suffix} outp{suffix} 0 {load}
cn{suffix} outn{suffix} 0 {load}
"""

control = [".control"]
for code, suffix in CODES.items():
    control += [f"alterparam code={code}", "reset", "op",
                "let headroom_v = v(vdd) - max(v(xgu.srcp), v(xgu.srcn))",
                "let load_drain_v = v(xgl1.dropp)",
                "let cascode_vds_v = (v(outpl1) + v(outnl1)) / 2 - v(xgl1.dropp)",
                "let cm_offset_mv = 1000 * ((v(outpl1) + v(outnl1)) / 2 - v(vcm))",
                "let cm_offset_gyrator_mv = 1000 * ((v(outpy3) + v(outny3)) / 2 - v(vcm))",
                "let i_gm_ua = -1e6 * i(vddgu)",
                "let i_cmfb_ua = -1e6 * i(vddcu)",
                "let ibias_unit_na = 1e9 * @n.xgu.xbias.nsg13_lv_pmos[ids]"]
    for name in ("headroom_v", "load_drain_v", "cascode_vds_v", "cm_offset_mv", "cm_offset_gyrator_mv",
                 "i_gm_ua", "i_cmfb_ua", "ibias_unit_na"):
        control.append(f'echo "{name}{suffix} = $&{name}"')
    for device, kind in STACK.items():
        for quantity in ("vds", "vdss"):
            control.append(f"let {quantity}_{device} = @n.xgs.{device}.nsg13_lv_{kind}mos[{quantity}]")
            control.append(f'echo "{quantity}_{device}{suffix} = $&{quantity}_{device}"')
    for instance in ("xgu", "xgg", "xgi"):
        control.append(f"let rpair_{instance} = 1 / @n.{instance}.xpairp.nsg13_lv_pmos[gm]"
                       f" + 1 / @n.{instance}.xpairn.nsg13_lv_pmos[gm]")
        control.append(f"set rpair_{instance} = $&rpair_{instance}")

    control += ["ac dec 20 1 100meg",
                "let gmu = real((i(vopu) - i(vonu)) / 2)",
                "let gmg = real((i(vopg) - i(vong)) / 2)",
                "let gmi = real((i(vopi) - i(voni)) / 2)",
                "let gm_unit_us = gmu[0] * 1e6",
                "let gm_gyrator_us = gmg[0] * 1e6",
                "let gm_input_us = gmi[0] * 1e6",
                "let d_unit = gmu[0] * $rpair_xgu",
                "let d_gyrator = gmg[0] * $rpair_xgg",
                "let d_input = gmi[0] * $rpair_xgi",
                "let gout = -real(i(vopo)[0]) / 0.5",
                "let gout_unit_ns = gout * 1e9",
                "let gm_over_gout_unit = gmu[0] / gout",
                "let tunit1 = -(v(outpl1) + v(outnl1)) / (v(senpl1) + v(sennl1))",
                "let tunit3 = -(v(outpl3) + v(outnl3)) / (v(senpl3) + v(sennl3))",
                "let tgyr3 = -(v(outpy3) + v(outny3)) / (v(senpy3) + v(senny3))"]
    for name in ("gm_unit_us", "gm_gyrator_us", "gm_input_us", "d_unit", "d_gyrator", "d_input",
                 "gout_unit_ns", "gm_over_gout_unit"):
        control.append(f'echo "{name}{suffix} = $&{name}"')
    for loop in ("tunit1", "tunit3", "tgyr3"):
        control.append(f"wrdata gm_block_{loop}_{code}.dat {loop}")
    if code == 16:
        control += ["noise v(noutu) vinu lin 7 1k 7k", "setplot previous",
                    "let noise_unit_1k_nv = inoise_spectrum[0] * 1e9",
                    "let noise_unit_7k_nv = inoise_spectrum[6] * 1e9",
                    'echo "noise_unit_1k_nv = $&noise_unit_1k_nv"',
                    'echo "noise_unit_7k_nv = $&noise_unit_7k_nv"',
                    "noise v(noutu) vinu dec 20 100 7k",
                    "let noise_unit_uvrms = inoise_total * 1e6",
                    'echo "noise_unit_uvrms = $&noise_unit_uvrms"']
    control.append("destroy all")
control.append(".endc")

log = simulate(corner, "gm_block", "gm and cmfb block characterisation", netlist + "\n".join(control),
               filter_cells=False)

figures = {}
for name, _ in re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
    figures[name] = spice.printed_value(log, name)

# loop margins of the k = 1 and k = 3 loops
for code, suffix in CODES.items():
    for loop, label in (("tunit1", "pm_unit_k1_deg"), ("tunit3", "pm_unit_k3_deg"), ("tgyr3", "pm_gyrator_k3_deg")):
        data = spice.read_wrdata(corner.folder / f"gm_block_{loop}_{code}.dat", [loop])
        figures[f"{label}{suffix}"] = measure.phase_margin_deg(data["frequency"], data[loop])

    # output stack at the swing's extreme, each device's vds over its saturation voltage
    margins = [(figures[f"vds_{device}{suffix}"] - figures[f"vdss_{device}{suffix}"]) / thermal_voltage
               for device in STACK]
    cascodes = [figures[f"vds_{device}{suffix}"] for device in ("xcascp", "xcascn")]
    figures[f"cascode_vds_ut{suffix}"] = min(cascodes) / thermal_voltage
    figures[f"stack_margin_ut{suffix}"] = min(margins)

figures = {name: value for name, value in figures.items() if not name.startswith(("vds_", "vdss_"))}
for name, value in figures.items():
    if not math.isfinite(value):
        raise SystemExit(f"gm_block: {name} is not finite")
    print(f"{name} = {value:.6g}")
