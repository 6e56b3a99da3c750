import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("generator", ["cells/ladder_caps.py", "layout/gyrator_lvs.py"])
def test_typed_netlists_are_current(generator):
    module = load(ROOT / generator)
    written = (ROOT / generator).with_suffix(".spice").read_text()
    assert written == module.netlist()


def mim_units(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    return re.findall(r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", text, re.MULTILINE)


def test_every_mim_is_a_unit_that_can_be_drawn():
    units = mim_units("gyrator") + mim_units("ladder_caps")
    assert len(units) == 16 + 90
    for _, _, width, length in units:
        assert float(width) <= 30.0 and float(length) <= 30.0


def differential_area(units, plus, minus):
    return sum(float(w) * float(l) for a, b, w, l in units if {a, b} == {plus, minus})


def test_unit_areas_hold_the_ladder_values():
    # areas of the single capacitors that the units replace, in um2
    core = mim_units("gyrator")
    top = mim_units("ladder_caps")
    assert differential_area(core, "mid_p", "mid_n") == pytest.approx(2 * 77.3**2, rel=0.002)
    assert differential_area(top, "n1p", "n1n") == pytest.approx(142.6**2, rel=0.002)
    assert differential_area(top, "outp", "outn") == pytest.approx(140.3**2, rel=0.002)
    assert differential_area(top, "n1p", "outp") == pytest.approx(119.2**2, rel=0.002)


def test_ladder_caps_refuses_a_unit_too_large(monkeypatch):
    module = load(ROOT / "cells" / "ladder_caps.py")
    monkeypatch.setattr(module, "BANKS", (("c_in", "n1p", "n1n", 1, 31.0),))
    with pytest.raises(ValueError, match="larger"):
        module.netlist()


def test_lvs_netlist_drops_wire_loads_and_renames_leaves():
    text = (ROOT / "layout" / "gyrator_lvs.spice").read_text()
    assert not re.search(r"^c", text, re.MULTILINE)
    assert re.search(r"^\.subckt gyrator_gm ", text, re.MULTILINE)
    assert re.search(r"^\.subckt gyrator_cmfb ", text, re.MULTILINE)
    assert " gm\n" not in text and " cmfb\n" not in text
    segments = re.findall(r"^xrd\d+ .* rppd w=0.5u l=(\S+)$", text, re.MULTILINE)
    assert segments == ["27.5u"] * 20
