from corner import Corner, lean_seed, report, simulate
from netlists import require_extracted_core
from wholefilter import BAND_NETS, LOAD_FARADS, SOURCE_OHMS, band_pin_sources, trim_pins
from loops import broken_filter, closed_loop_nodeset
from model import measure, spice

NODES = {"in": ("n1p", "n1n"), "mid": ("n2p", "n2n"), "out": ("outp", "outn")}
CODES = (0, 16, 31)
# band code 0 for the locked rows, 3 for the band's own
BANDS = {0: "", 3: "_band3"}


def broken_circuit(ports, lines, code):
    """The filter with its loops broken, its supply, source, load and injection, at a code.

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


def break_steps(broken):
    """Control lines that open the breaks at one node and close them at the others.

    A closed break is 1 ohm with no capacitor to inj, which leaves the sense
    input on its node at every frequency of the sweep.
    """
    steps = []
    for node, nets in NODES.items():
        for net in nets:
            ohms, farads = ("1e9", "1") if node == broken else ("1", "0")
            steps += [f"alter @rbreak_{net}[resistance] = {ohms}", f"alter @cbreak_{net}[capacitance] = {farads}"]
    return steps


def sweep_control(name):
    """Control lines of one code's deck: each sweep breaks every loop at one node and closes the others."""
    control = [".control"]
    for node, nets in NODES.items():
        control += [*break_steps(node), "ac dec 40 1 100meg", f"let loop = -(v({nets[0]}) + v({nets[1]})) / 2",
                    f"wrdata {name}_{node}.dat loop"]
    return control + [".endc"]


def main():
    corner = Corner()
    require_extracted_core(corner)
    ports, lines, loops = broken_filter(*NODES.values())
    # the seed comes from the filter with node in's breaks alone, closed; with every node's breaks closed the
    # cold start at band code 3, slow_cold, failed at code 0 where this one converges
    seed_ports, seed_lines, _ = broken_filter(NODES["in"])
    counts = ", ".join(f"{count} at {node}" for node, count in zip(NODES, loops.values()))
    figures = {}
    for band, suffix in BANDS.items():
        margins = {node: [] for node in NODES}
        for code in CODES:
            # no break carries DC current, so one closed filter seeds all three nodes' runs
            start = closed_loop_nodeset(corner, f"cm_closed_{code}{suffix}",
                                        f"patgyr at code {code}, band code {band}",
                                        broken_circuit(seed_ports, seed_lines, code), band)
            circuit = broken_circuit(ports, lines, code)

            # one deck a code
            name = f"cm_{code}{suffix}"
            title = f"patgyr common-mode loops at code {code}, band code {band}, broken one node at a time ({counts})"
            body = circuit + band_pin_sources(band) + lean_seed(start) + "\n" + "\n".join(sweep_control(name)) + "\n"
            simulate(corner, name, title, body)
            for node in NODES:
                data = spice.read_wrdata(corner.folder / f"{name}_{node}.dat", ["loop"])
                margins[node].append(measure.phase_margin_deg(data["frequency"], data["loop"]))
        for node in NODES:
            figures[f"pm_{node}{suffix}_deg"] = measure.worst(margins[node])
    figures["pm_band3_deg"] = measure.worst([figures[f"pm_{node}_band3_deg"] for node in NODES])
    report(figures)


if __name__ == "__main__":
    main()
