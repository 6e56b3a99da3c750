from corner import Corner, report, simulate
from netlists import require_extracted_core
from wholefilter import BAND_NETS, LOAD_FARADS, SOURCE_OHMS, band_pin_sources, trim_pins
from loops import broken_filter, closed_loop_nodeset
from model import measure, spice

NODES = {"in": ("n1p", "n1n"), "mid": ("n2p", "n2n"), "out": ("outp", "outn")}
CODES = (0, 16, 31)
# band code 0 for the locked rows, 3 for the band's own
BANDS = {0: "", 3: "_band3"}


def broken_circuit(ports, lines, code):
    """The filter with one node's loops broken, its supply, source, load and injection, at a code.

    The band pins stay on the nets of BAND_NETS.
    """
    pins = dict(zip(ports, ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "vdd", *trim_pins(code).split(),
                            *BAND_NETS.split()]))
    netlist = "\n".join(" ".join(pins.get(net, net) for net in line.split()) for line in lines)
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
ecm cm 0 vcm 0 1
rsp cm inp {SOURCE_OHMS / 2:g}
rsn cm inn {SOURCE_OHMS / 2:g}
clp outp 0 {LOAD_FARADS:g}
cln outn 0 {LOAD_FARADS:g}
vinj inj 0 dc 0 ac 1
{netlist}
"""


corner = Corner()
require_extracted_core(corner)
figures = {}
for band, suffix in BANDS.items():
    # one closed filter for every node, since no break carries DC current
    starts = {}
    for code in CODES:
        name = f"cm_closed_{code}{suffix}"
        ports, lines, _ = broken_filter(NODES["in"])
        start = closed_loop_nodeset(corner, name, f"patgyr at code {code}, band code {band}",
                                    broken_circuit(ports, lines, code), band)
        # the sense nets of the break at in are not nets of the other nodes' decks
        starts[code] = "\n".join(line for line in start.splitlines() if "_sense)=" not in line)
    for node, nets in NODES.items():
        ports, lines, loops = broken_filter(nets)
        margins = []
        for code in CODES:
            name = f"cm_{node}_{code}{suffix}"
            title = f"patgyr common-mode loops at node {node}, code {code}, band code {band}, {loops} loops broken"
            circuit = broken_circuit(ports, lines, code)
            body = circuit + band_pin_sources(band) + starts[code] + f"""
.control
ac dec 40 1 100meg
let loop = -(v({nets[0]}) + v({nets[1]})) / 2
wrdata {name}.dat loop
.endc
"""
            simulate(corner, name, title, body)
            data = spice.read_wrdata(corner.folder / f"{name}.dat", ["loop"])
            margins.append(measure.phase_margin_deg(data["frequency"], data["loop"]))
        figures[f"pm_{node}{suffix}_deg"] = measure.worst(margins)
figures["pm_band3_deg"] = measure.worst([figures[f"pm_{node}_band3_deg"] for node in NODES])
report(figures)
