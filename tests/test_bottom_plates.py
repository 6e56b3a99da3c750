import importlib.util
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import netlists  # noqa: E402

# both sides of every differential node, by cell
NODES = {
    "gyrator": {"in": ("in_p", "in_n"), "mid": ("mid_p", "mid_n")},
    "ladder_caps": {"in": ("n1p", "n1n"), "out": ("outp", "outn")},
}


def load_ladder_caps():
    path = ROOT / "cells" / "ladder_caps.py"
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bottom_plates(units):
    """Bottom plates (the cap_cmim minus terminal) on each side of every node, as {(cell, node): (p, n)}."""
    if not units:
        raise ValueError("no MIM units to count")
    plates = Counter((cell, minus) for cell, _, minus, _, _ in units)
    cells = {cell for cell, *_ in units}
    return {(cell, node): (plates[(cell, plus)], plates[(cell, minus)])
            for cell in cells for node, (plus, minus) in NODES[cell].items()}


def unequal_sides(units):
    return {key: sides for key, sides in bottom_plates(units).items() if sides[0] != sides[1]}


def test_every_node_has_as_many_bottom_plates_on_each_side():
    units = netlists.mim_instances()
    counts = bottom_plates(units)
    assert unequal_sides(units) == {}
    assert counts[("ladder_caps", "in")] == (12, 12)
    assert counts[("ladder_caps", "out")] == (27, 27)
    assert counts[("gyrator", "mid")] == (7, 7)


def test_every_bottom_plate_off_vss_has_its_estimate():
    view = netlists.ladder_view()
    plates = Counter(minus for _, minus, _, _ in view["mims"] if minus != "vss")
    estimates = Counter()
    for plus, minus, farads in view["wires"]:
        assert minus == "vss"
        assert farads == pytest.approx(13e-15)
        estimates[plus] += 1
    assert estimates == plates
    wires = [wire for wire in netlists.wire_instances() if wire[0] == "ladder_caps"]
    assert len(wires) == sum(plates.values()) == 78


def test_one_sided_banks_are_caught():
    one_way = [("ladder_caps", "n1p", "n1n", "29.1", "29.1")] * 3 + [("ladder_caps", "outn", "outp", "29.9", "29.9")]
    assert unequal_sides(one_way) == {("ladder_caps", "in"): (0, 3), ("ladder_caps", "out"): (1, 0)}
    swapped = one_way[:2] + [("ladder_caps", "n1n", "n1p", "29.1", "29.1")] * 2
    assert unequal_sides(swapped) == {}
    with pytest.raises(ValueError, match="no MIM units"):
        bottom_plates([])


def test_differential_banks_are_split_with_swapped_plates(monkeypatch):
    module = load_ladder_caps()
    units = module.units("c_in", "n1p", "n1n", 4)
    assert [(plus, minus) for _, plus, minus in units] == [("n1p", "n1n")] * 2 + [("n1n", "n1p")] * 2
    assert len({name for name, _, _ in units}) == 4
    grounded = module.units("cg_in_p", "n1p", "vss", 3)
    assert [(plus, minus) for _, plus, minus in grounded] == [("n1p", "vss")] * 3
    monkeypatch.setattr(module, "BANKS", (("c_in", "n1p", "n1n", 23, 29.73),))
    with pytest.raises(ValueError, match="23 units"):
        module.netlist()


def test_a_unit_without_its_size_stops_the_reading():
    text = "\n".join([".subckt ladder_caps n1p n1n outp outn vss", "xc_in_a1 n1p n1n cap_cmim w=29.10u",
                      ".ends ladder_caps"])
    with pytest.raises(RuntimeError, match="MIM without w and l"):
        netlists.core_view(*netlists.subckt(text, "ladder_caps", "test"), "test")
