from corner import ROOT, Corner, report, simulate
from wholefilter import MID_CODE, trim_pins
from loops import BREAK_OPTIONS, break_lines
from netlists import BAND_LINES, band_sources, gm_bias_diode, require_extracted_core
from model import measure, spice

# loops of the core by the pins that sense them and the port pair they drive
LOOPS = {"fwd": (("smid_p", "smid_n"), ("mid_p", "mid_n")), "back": (("sin_p", "sin_n"), ("in_p", "in_n"))}

# band codes 0 (sections off) and 3 (both sections on)
BANDS = (0, 3)

# the ladder's capacitance at the core's ports, differential and per side to vss
PORT_LOADS = """
cin_d in_p in_n 32p
cin_p in_p 0 3p
cin_n in_n 0 3p
cmid_d mid_p mid_n 9p
cmid_p mid_p 0 1.3p
cmid_n mid_n 0 1.3p
"""

# starting values for the operating point: ladder nodes and broken sense inputs near vcm, the core's
# bias lines a diode's drop below vdd. With section b on at slow_cold it did not converge from zero,
# and the transient that ngspice put in its place ended with the backward bias line off.
START_V = 0.4
BIAS_DROP_V = 0.5
BIAS_LINES = ("g_a1", "g_a2", "c_a1", "c_a2")

corner = Corner()
require_extracted_core(corner)
margins = {}
for band in BANDS:
    for loop, (sense, driven) in LOOPS.items():
        pins = {"smid_p": "mid_p", "smid_n": "mid_n", "sin_p": "in_p", "sin_n": "in_n"}
        breaks = ""
        for pin, node in zip(sense, driven):
            pins[pin] = f"{node}_sense"
            breaks += "\n".join(break_lines(node)) + "\n"
        starts = [f"v({node})={START_V}" for node in ("in_p", "in_n", "mid_p", "mid_n",
                                                      *(f"{node}_sense" for node in driven))]
        starts += [f"v({line})={{vdd-{BIAS_DROP_V}}}" for line in BIAS_LINES]
        body = f"""
.include {ROOT / 'cells' / 'bias.spice'}
.include {ROOT / 'cells' / 'trim.spice'}
vdd vdd 0 {{vdd}}
vinj inj 0 dc 0 ac 1
.param band={band}
{band_sources()}
xbias vdd vcm iref g_in c_in vdd 0 bias
xtrim {trim_pins(MID_CODE).replace('vss', '0')} iref g_src g_load g_a1 g_a2 g_b1 g_b2 c_src c_load c_a1 c_a2 c_b1 c_b2 band0 band1 trim_band0_n trim_band1_n vdd 0 trim
xdut in_p in_n mid_p mid_n {pins['smid_p']} {pins['smid_n']} {pins['sin_p']} {pins['sin_n']} vcm g_a2 g_a1 c_a2 c_a1 {BAND_LINES} vdd 0 gyrator

* idle bias legs into diodes, as a transconductor's bias mirror would take them
.subckt spare port vdd
xd port port vdd vdd {gm_bias_diode()}
.ends spare
{chr(10).join(f'xspare_{net} {net} vdd spare' for net in ('g_in', 'c_in', 'g_src', 'g_load', 'g_b1', 'g_b2', 'c_src', 'c_load', 'c_b1', 'c_b2'))}
{PORT_LOADS}
{breaks}
{BREAK_OPTIONS}
.nodeset {' '.join(starts)}
.control
ac dec 40 1 100meg
let loop = -(v({driven[0]}) + v({driven[1]})) / 2
wrdata core_{loop}_band{band}.dat loop
.endc
"""
        simulate(corner, f"core_{loop}_band{band}",
                 f"gyrator core common-mode loop {loop} at band code {band}, broken at its sense pins", body,
                 filter_cells=False)
        data = spice.read_wrdata(corner.folder / f"core_{loop}_band{band}.dat", ["loop"])
        margins[loop, band] = measure.phase_margin_deg(data["frequency"], data["loop"])

report({"pm_fwd_deg": measure.worst(margins["fwd", band] for band in BANDS),
        "pm_back_deg": measure.worst(margins["back", band] for band in BANDS),
        "pm_fwd_band3_deg": margins["fwd", 3],
        "pm_back_band3_deg": margins["back", 3],
        "pm_deg": measure.worst(margins.values())})
