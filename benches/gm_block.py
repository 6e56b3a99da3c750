import math
import re

from corner import Corner, simulate
from netlists import BAND_LINES, band_sources, gm_bias_diode, gm_lengths
from model import measure, spice

BOLTZMANN_OVER_Q = 8.617333e-5

# codes 0 and 31 are the ends of the trim range, printed with a suffix
CODES = {16: "", 0: "_code0", 31: "_code31"}

# band codes of the stack deck; band code 3 is printed with a suffix before the code's
BANDS = {0: "", 3: "_band3"}

# stack instance of each gm kind: sizing, gm and cmfb bias legs, largest full-scale swing per side at its node
KINDS = {"unit": ("unit", "gl1", "cl1", 0.018),
         "gyrator": ("gyrator", "ga2", "ca2", 0.037),
         "input": ("in", "g_in2", "c_in2", 0.018)}

STACK = {"xtailp": "p", "xtailn": "p", "xpairp": "p", "xpairn": "p",
         "xcascp": "n", "xcascn": "n", "xloadp": "n", "xloadn": "n"}
CASCODES = ("xcascp", "xcascn")


def stack_figures(devices, thermal_voltage):
    """Least vds - vdss and least cascode vds of one output stack, both over U_T.

    devices maps every device of STACK to its (vds, vdss) in volts.
    """
    if not (math.isfinite(thermal_voltage) and thermal_voltage > 0.0):
        raise ValueError(f"stack_figures: thermal voltage {thermal_voltage!r} is not positive")
    missing = [device for device in STACK if device not in devices]
    if missing:
        raise ValueError(f"stack_figures: no operating point for {', '.join(missing)}")
    for device in STACK:
        if not all(math.isfinite(float(value)) for value in devices[device]):
            raise ValueError(f"stack_figures: {device} has a non-finite operating point")
    margin = min(devices[device][0] - devices[device][1] for device in STACK)
    cascode = min(devices[device][0] for device in CASCODES)
    return margin / thermal_voltage, cascode / thermal_voltage


def least(figures, pattern):
    """Smallest of the figures whose names match pattern, which must match at least one."""
    found = [value for name, value in figures.items() if re.fullmatch(pattern, name)]
    if not found:
        raise ValueError(f"no figure matches {pattern}")
    return min(found)


def worst_offset(figures, pattern):
    """Largest magnitude of the signed figures whose names match pattern, which must match at least one."""
    found = {name: value for name, value in figures.items() if re.fullmatch(pattern, name)}
    if not found:
        raise ValueError(f"no figure matches {pattern}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"{', '.join(bad)} not finite")
    return max(abs(value) for value in found.values())



def bias_text():
    """Supply, band and code sources, and the two bias and trim sets that every fixture draws on."""
    text = f"""
vsup vdd 0 {{vdd}}
.param code=16 band=0
{band_sources()}

* two bias and trim sets, because one trim cell has only two unit legs of each kind
xbias1 vdd vcm iref1 g_in c_in vdd 0 bias
xtrim1 t0 t1 t2 t3 t4 iref1 gs1 gl1 ga1 ga2 gb1 gb2 cs1 cl1 ca1 ca2 cb1 cb2 band0 band1 trimb0n1 trimb1n1 vdd 0 trim
xbias2 vdd vcm2 iref2 g_in2 c_in2 vdd 0 bias
xtrim2 t0 t1 t2 t3 t4 iref2 gs2 gl2 ga3 ga4 gb3 gb4 cs2 cl2 ca3 ca4 cb3 cb4 band0 band1 trimb0n2 trimb1n2 vdd 0 trim
"""
    for bit in range(5):
        text += f"vt{bit} t{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}\n"

    text += """
* idle bias legs, each into a diode as a gm bias mirror would take it
"""
    for leg in ("gb1", "gb2", "cb1", "cb2", "ga4", "gb3", "gb4", "ca4", "cb3", "cb4"):
        text += f"xspare_{leg} {leg} {leg} vdd vdd {gm_bias_diode()}\n"
    return text


def stack_fixtures(lrd):
    """Every gm kind with its cmfb, outputs held apart by its node's swing around the common mode its cmfb sets.

    The ac part of each swing source gives the output conductance there.
    """
    text = ""
    for kind, (sizing, gm_leg, cm_leg, swing) in KINDS.items():
        text += f"""
vsw_{kind} sw_{kind} 0 dc {2 * swing} ac 1
xgs_{kind} vcm vcm outp_{kind} outn_{kind} cmc_{kind} {gm_leg} vcm {BAND_LINES} vdd 0 gm {lrd[sizing]}
xcs_{kind} outp_{kind} outn_{kind} vcm cmc_{kind} {cm_leg} {BAND_LINES} vdd 0 cmfb
esp_{kind} outp_{kind} mid_{kind} sw_{kind} 0 0.5
esn_{kind} mid_{kind} outn_{kind} sw_{kind} 0 0.5
"""
    return text


def stack_netlist_text(lrd):
    """The stack fixtures alone on their bias, for the operating points at every band code.

    The band-3 operating point of the whole characterisation deck fails from a cold start at slow_cold, where
    this deck of the same fixtures converges; it is also a tenth of the size.
    """
    return bias_text() + "\n* every gm kind at its node's swing\n" + stack_fixtures(lrd)


def summary(figures):
    """Worst figures over the kinds, band codes and codes of the per-kind figures.

    Least stack margin and cascode vds (U_T) and G / g_out, and the largest magnitude of the output common mode
    less vcm (mV) at each band code and over all of them.
    """
    kinds = "|".join(KINDS)
    bands = "|".join(band_suffix for band_suffix in BANDS.values() if band_suffix)
    found = {"stack_margin_ut": least(figures, rf"stack_margin_({kinds})_ut({bands})?(_code\d+)?"),
             "cascode_vds_ut": least(figures, rf"cascode_vds_({kinds})_ut({bands})?(_code\d+)?"),
             "gm_over_gout_min": least(figures, rf"gm_over_gout_({kinds})(_code\d+)?")}
    for band, band_suffix in BANDS.items():
        found[f"cm_offset_band{band}_mv"] = worst_offset(figures, rf"cm_offset_({kinds})_mv{band_suffix}(_code\d+)?")
    found["cm_offset_mv"] = worst_offset(figures, rf"cm_offset_({kinds})_mv({bands})?(_code\d+)?")
    return found


def netlist_text(lrd):
    text = bias_text() + f"""
* the output holds sit on a buffered copy of vcm, because their dc currents would pull the reference, which has
* about 1 Mohm of output resistance
evcmo vcmo 0 vcm 0 1

* unit gm into a differential short, also the noise run
vinu diffu 0 dc 0 ac 1
einpu inpu vcm diffu 0 0.5
einnu innu vcm diffu 0 -0.5
vddgu vddgu 0 {{vdd}}
vddcu vddcu 0 {{vdd}}
xgu inpu innu outpu outnu cmcu gs1 vcm {BAND_LINES} vddgu 0 gm {lrd['unit']}
xcu outpu outnu vcm cmcu cs1 {BAND_LINES} vddcu 0 cmfb
vopu outpu vcmo 0
vonu outnu vcmo 0
* noiseless transresistance of 1 megohm on the differential output current
hnoise noutu 0 poly(2) vopu vonu 0 0.5meg -0.5meg

* gyrator gm
ving diffg 0 dc 0 ac 1
einpg inpg vcm diffg 0 0.5
einng inng vcm diffg 0 -0.5
xgg inpg inng outpg outng cmcg ga1 vcm {BAND_LINES} vdd 0 gm {lrd['gyrator']}
xcg outpg outng vcm cmcg ca1 {BAND_LINES} vdd 0 cmfb
vopg outpg vcmo 0
vong outng vcmo 0

* input gm, untrimmed
vini diffi 0 dc 0 ac 1
einpi inpi vcm diffi 0 0.5
einni inni vcm diffi 0 -0.5
xgi inpi inni outpi outni cmci g_in vcm {BAND_LINES} vdd 0 gm {lrd['in']}
xci outpi outni vcm cmci c_in {BAND_LINES} vdd 0 cmfb
vopi outpi vcmo 0
voni outni vcmo 0

* every gm kind at its node's swing, for its output conductance; the stack deck measures its operating point
"""
    text += stack_fixtures(lrd)

    text += """
* common-mode loops, broken at the cmfb sense inputs by a series source in each
* k equal loops on one node with 3 pF per side act as one loop with 3 pF / k per side
"""
    # loop fixture: suffix, gm and cmfb bias legs, gm sizing, capacitance per side
    for suffix, gm_leg, cm_leg, sizing, load in (("l1", "gs2", "cs2", "unit", "3p"),
                                                 ("l3", "gl2", "cl2", "unit", "1p"),
                                                 ("y3", "ga3", "ca3", "gyrator", "1p")):
        text += f"""
xg{suffix} vcm vcm outp{suffix} outn{suffix} cmc{suffix} {gm_leg} vcm {BAND_LINES} vdd 0 gm {lrd[sizing]}
xc{suffix} senp{suffix} senn{suffix} vcm cmc{suffix} {cm_leg} {BAND_LINES} vdd 0 cmfb
vip{suffix} senp{suffix} outp{suffix} dc 0 ac 1
vin{suffix} senn{suffix} outn{suffix} dc 0 ac 1
cp{suffix} outp{suffix} 0 {load}
cn{suffix} outn{suffix} 0 {load}
"""
    return text


def control_text():
    control = [".control"]
    for code, suffix in CODES.items():
        control += [f"alterparam code={code}", "reset", "op",
                    "let headroom_v = v(vdd) - max(v(xgu.srcp), v(xgu.srcn))",
                    "let load_drain_v = v(xgl1.dropp)",
                    "let cascode_vds_v = (v(outpl1) + v(outnl1)) / 2 - v(xgl1.dropp)",
                    "let cm_rest_unit_mv = 1000 * ((v(outpl1) + v(outnl1)) / 2 - v(vcm))",
                    "let cm_rest_gyrator_mv = 1000 * ((v(outpy3) + v(outny3)) / 2 - v(vcm))",
                    "let i_gm_ua = -1e6 * i(vddgu)",
                    "let i_cmfb_ua = -1e6 * i(vddcu)",
                    "let ibias_unit_na = 1e9 * @n.xgu.xbias.nsg13_lv_pmos[ids]",
                    "let vcm_v = v(vcm)"]
        names = ["headroom_v", "load_drain_v", "cascode_vds_v", "cm_rest_unit_mv", "cm_rest_gyrator_mv",
                 "i_gm_ua", "i_cmfb_ua", "ibias_unit_na", "vcm_v"]
        for kind in KINDS:
            control.append(f"let headroom_{kind}_v = v(vdd) - max(v(xgs_{kind}.srcp), v(xgs_{kind}.srcn))")
            names.append(f"headroom_{kind}_v")
        for name in names:
            control.append(f'echo "{name}{suffix} = $&{name}"')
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
                    "let tunit1 = -(v(outpl1) + v(outnl1)) / (v(senpl1) + v(sennl1))",
                    "let tunit3 = -(v(outpl3) + v(outnl3)) / (v(senpl3) + v(sennl3))",
                    "let tgyr3 = -(v(outpy3) + v(outny3)) / (v(senpy3) + v(senny3))"]
        names = ["gm_unit_us", "gm_gyrator_us", "gm_input_us", "d_unit", "d_gyrator", "d_input"]
        # output conductance per side, 0.5 V a side of the 1 V differential drive
        for kind in KINDS:
            control.append(f"let gout_{kind}_ns = -real(i(esp_{kind})[0]) / 0.5 * 1e9")
            names.append(f"gout_{kind}_ns")
        for name in names:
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
    return "\n".join(control)


def stack_control_text():
    """Operating points of the stack deck at every code and band code: common mode less vcm and the stack."""
    control = [".control"]
    for code, suffix in CODES.items():
        for band, band_suffix in BANDS.items():
            tag = f"{band_suffix}{suffix}"
            control += [f"alterparam code={code}", f"alterparam band={band}", "reset", "op"]
            for kind in KINDS:
                vector = f"cm_offset_{kind}_mv"
                control.append(f"let {vector} = 1000 * ((v(outp_{kind}) + v(outn_{kind})) / 2 - v(vcm))")
                control.append(f'echo "{vector}{tag} = $&{vector}"')
                for device, polarity in STACK.items():
                    for quantity in ("vds", "vdss"):
                        vector = f"{quantity}_{kind}_{device}"
                        control.append(f"let {vector} = @n.xgs_{kind}.{device}.nsg13_lv_{polarity}mos[{quantity}]")
                        control.append(f'echo "{vector}{tag} = $&{vector}"')
            control.append("destroy all")
    control.append(".endc")
    return "\n".join(control)


def main():
    corner = Corner()
    thermal_voltage = BOLTZMANN_OVER_Q * (corner.temp + 273.15)
    lengths = gm_lengths()
    log = simulate(corner, "gm_block", "gm and cmfb block characterisation",
                   netlist_text(lengths) + "\n" + control_text(), filter_cells=False)
    log += simulate(corner, "gm_block_stack", "gm and cmfb output stacks at band codes 0 and 3",
                    stack_netlist_text(lengths) + "\n" + stack_control_text(), filter_cells=False)

    printed = {name: spice.printed_value(log, name) for name in re.findall(r"^(\w+) = \S+\s*$", log, re.MULTILINE)}
    figures = {name: value for name, value in printed.items() if not name.startswith(("vds_", "vdss_"))}

    for code, suffix in CODES.items():
        # loop margins of the k = 1 and k = 3 loops
        for loop, label in (("tunit1", "pm_unit_k1_deg"), ("tunit3", "pm_unit_k3_deg"),
                            ("tgyr3", "pm_gyrator_k3_deg")):
            data = spice.read_wrdata(corner.folder / f"gm_block_{loop}_{code}.dat", [loop])
            figures[f"{label}{suffix}"] = measure.phase_margin_deg(data["frequency"], data[loop])

        # output stack of every kind at its swing, at each band code
        for kind in KINDS:
            for band_suffix in BANDS.values():
                tag = f"{band_suffix}{suffix}"
                devices = {device: (printed[f"vds_{kind}_{device}{tag}"], printed[f"vdss_{kind}_{device}{tag}"])
                           for device in STACK}
                margin, cascode = stack_figures(devices, thermal_voltage)
                figures[f"stack_margin_{kind}_ut{tag}"] = margin
                figures[f"cascode_vds_{kind}_ut{tag}"] = cascode
            figures[f"gm_over_gout_{kind}{suffix}"] = (1e3 * figures[f"gm_{kind}_us{suffix}"]
                                                       / figures[f"gout_{kind}_ns{suffix}"])

    figures.update(summary(figures))

    for name, value in figures.items():
        if not math.isfinite(value):
            raise SystemExit(f"gm_block: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
