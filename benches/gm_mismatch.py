import math

import re

from corner import Corner, printed_nodeset, report, simulate
from wholefilter import MID_CODE
from blocks import admittances, block_netlist, mismatch_figures

from model import spice

# filter sets in one run: 10 input, 20 unit and 40 gyrator copies
# with the band sections, 20 sets took over 10 minutes to solve even with KLU, 10 sets 70 s
SETS = 10

# nets that every set shares; every other net and instance carries the set's number
SHARED_NETS = {"vdd", "vss", "cm", "diff", "halfp", "halfn", "tr0", "tr1", "tr2", "tr3", "tr4",
               "band0", "band0_n", "band1", "band1_n"}


def set_nodeset(single, sets):
    """One set's operating point, as .nodeset lines, repeated on every set of block_netlist(sets).

    From a cold start the sets' operating point takes gmin stepping over the
    whole netlist, which ran for over 15 minutes with the band sections in
    every cell. Mismatch moves each set by millivolts, so one set's nominal
    nodes start them all.
    """
    lines = []
    for line in single.splitlines():
        match = re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", line)
        if not match:
            raise RuntimeError(f"not a nodeset line: {line!r}")
        node, value = match.groups()
        for copy in range(sets):
            if "." in node:
                head, rest = node.split(".", 1)
                name = f"{head}_{copy}.{rest}"
            elif node in SHARED_NETS:
                if copy:
                    continue
                name = node
            elif node == "vcm" and copy == 0:
                name = node
            else:
                name = f"{node}_{copy}"
            lines.append(f".nodeset v({name})={value}")
    return "\n".join(lines)


corner = Corner()
single, _ = block_netlist()
control = [".control", "op", "print all", ".endc"]
log = simulate(corner, "mismatch_set", "gm operating point of one set", "\n".join(single + control), filter_cells=False)
lines, keys = block_netlist(SETS)
lines.append(set_nodeset(printed_nodeset(log, "mismatch_set"), SETS))
# KLU solves the sets' operating point about ten times faster than the default sparse solver
lines.append(".options klu")
vectors = [f"i(vo_{key})" for key in keys] + [f"i(vip_{key})" for key in keys]

# the output run alters the sources in place, because a reset would solve the large operating point again
control = [".control", "ac lin 1 1k 1k", f"wrdata mismatch_gm.dat {' '.join(vectors)}"]
for key in keys:
    control += [f"alter vip_{key} acmag=0", f"alter vin_{key} acmag=0", f"alter vo_{key} acmag=1"]
control += ["ac lin 1 1k 1k", f"wrdata mismatch_out.dat {' '.join(vectors)}"]
control.append(".endc")
simulate(corner, "mismatch", f"gm mismatch over {SETS} sets at code {MID_CODE}", "\n".join(lines + control),
         filter_cells=False)

entry = admittances(keys, *(spice.read_wrdata(corner.folder / f"mismatch_{run}.dat", vectors) for run in ("gm", "out")),
                    2 * math.pi * 1e3)

report(mismatch_figures(entry, SETS))
