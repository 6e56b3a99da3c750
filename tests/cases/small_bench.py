import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from corner import Corner, report, simulate  # noqa: E402
from model import spice  # noqa: E402

# an RC low-pass at the corner and at the trim condition, as a trimmed bench runs its decks
DECK = """
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u
.control
ac dec 10 10 10k
let gain = db(v(out))
wrdata {name}.dat gain
.endc
"""

corner = Corner()
figures = {}
for place, name in ((corner, "corner"), (corner.at(27.0, 1.2, "trim"), "trim")):
    simulate(place, name, f"small rc at {place.name}", DECK.format(name=name), filter_cells=False)
    data = spice.read_wrdata(place.folder / f"{name}.dat", ["gain"])
    figures[f"gain_1k_{name}_db"] = float(data["gain"][list(data["frequency"]).index(1e3)])
report(figures)
