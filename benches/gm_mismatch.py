import math

from corner import Corner, report, simulate
from wholefilter import MID_CODE
from blocks import admittances, block_netlist, mismatch_figures

from model import spice

# filter sets in one run: 20 input, 40 unit and 80 gyrator copies
SETS = 20

corner = Corner()
lines, keys = block_netlist(SETS)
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
