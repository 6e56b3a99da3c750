import re

from corner import printed_nodeset
from netlists import subckt_body
from wholefilter import solve_at_band


def break_lines(net):
    """A loop break at one sense input, as described in broken_filter."""
    # a 1 GH choke in place of the resistor made the operating point fail at slow_cold, code 31;
    # gmin across 1 Gohm moves the sense input by under 1 mV
    return [f"rbreak_{net} {net} {net}_sense 1g", f"cbreak_{net} {net}_sense inj 1"]


# 0.1 pS from every node to ground, as the sign-off configurations set it, so that the operating
# point of a broken loop never meets a singular matrix
BREAK_OPTIONS = ".options rshunt=1e13"


# sense inputs of each common-mode loop: leaf cmfb by position, gyrator core by pin name
CORE_SENSE_PINS = (("smid_p", "smid_n"), ("sin_p", "sin_n"))


def broken_filter(*nodes):
    """patgyr's body with every common-mode sense input on the given nodes moved behind a break.

    nodes are pairs of nets. Each moved input reaches its node through
    1 Gohm and inj through 1 F, so in the sweep it follows only the injected
    common-mode signal, while at DC it sits on the node. Every loop at a
    node is broken at once: the leaf cmfb instances and the gyrator cores,
    whose sense inputs are pins of the core. Returns the ports, the lines
    and the number of loops broken at each node.
    """
    ports, lines = subckt_body("patgyr")
    core_ports, _ = subckt_body("gyrator")
    core_slots = [tuple(core_ports.index(pin) + 1 for pin in pair) for pair in CORE_SENSE_PINS]
    out = []
    broken = {tuple(node): 0 for node in nodes}
    for line in lines:
        fields = line.split()
        model = [field for field in fields if "=" not in field][-1]
        slots = [(1, 2)] if model == "cmfb" else core_slots if model == "gyrator" else []
        for plus, minus in slots:
            for node in broken:
                if {fields[plus], fields[minus]} == set(node):
                    fields[plus], fields[minus] = f"{fields[plus]}_sense", f"{fields[minus]}_sense"
                    broken[node] += 1
        out.append(" ".join(fields))
    for node, count in broken.items():
        if count == 0:
            raise RuntimeError(f"no common-mode loop senses {node}")
        for net in node:
            out += break_lines(net)
    out.append(BREAK_OPTIONS)
    return ports, out, broken


def closed_loop_nodeset(corner, name, title, circuit, band):
    """.nodeset lines for every node of a broken-loop circuit, from its operating point with the breaks shorted.

    No DC current flows through a break, so the closed and the broken circuit
    share one operating point. From a cold start the broken one can defeat
    gmin and source stepping, and started from the closed one it converges
    at once. circuit carries the band pins as nets, as solve_at_band takes it.
    """
    closed, count = re.subn(r"^(rbreak_\S+ \S+ \S+) 1g$", r"\1 1", circuit, flags=re.MULTILINE)
    if count == 0:
        raise RuntimeError(f"{name}: no loop break to close")
    # the 1 F injection capacitors are open at DC, and would pin the nodes in a switch transient
    closed = re.sub(r"^cbreak_\S+ .*$\n?", "", closed, flags=re.MULTILINE)
    log = solve_at_band(corner, name, f"{title}, breaks closed", closed, band, "\n.control\nop\nprint all\n.endc\n")
    return printed_nodeset(log, name)
