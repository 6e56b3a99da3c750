import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
_spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

RULE = {rule.name: rule for rule in rules.WIDE_RULES}
TOL = 0.01  # um


def draw(shapes):
    """Layout with one top cell and boxes (um) on kit layers: {layer: [(x1, y1, x2, y2), ...]}."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(kdb.DBox(*box))
    return layout, top


def tie(x, y):
    """1 um square substrate tie at (x, y): Activ in pSD, with a contact."""
    return {"Activ": [(x, y, x + 1, y + 1)], "pSD": [(x - 0.5, y - 0.5, x + 1.5, y + 1.5)],
            "Cont": [(x + 0.42, y + 0.42, x + 0.58, y + 0.58)]}


def merge(*parts):
    shapes = {}
    for part in parts:
        for name, boxes in part.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


def latchup(*parts):
    return rules.measure_latchup(*draw(merge(*parts)))


def space(rule, shapes):
    return rules.measure_wide_space(*draw(shapes), RULE[rule])


# LU.b: farthest point of N+ outside NWell to the nearest tie

@pytest.mark.parametrize("far, ok", [(19.0, True), (21.0, False)])
def test_latchup_farthest_point(far, ok):
    res = latchup(tie(0, 0), {"Activ": [(5, 0, 1 + far, 1)]})
    assert res.worst_um == pytest.approx(far, abs=TOL)
    assert res.where_um[0] == pytest.approx(1 + far, abs=TOL)
    assert res.ok is ok
    assert res.limit_um == 20.0
    assert res.ties == 1 and res.ties_without_cont == 0
    if not ok:
        assert len(res.beyond) == 1
        assert res.beyond[0][0] == pytest.approx(21.0, abs=TOL)
        assert res.beyond[0][2] == pytest.approx(22.0, abs=TOL)


def test_latchup_distance_is_euclidean():
    res = latchup(tie(0, 0), {"Activ": [(5, 5, 13, 14)]})
    assert res.worst_um == pytest.approx(math.hypot(12.0, 13.0), abs=TOL)
    assert res.where_um == pytest.approx((13.0, 14.0), abs=TOL)
    assert res.ok


def test_latchup_counts_every_part_not_only_corners():
    # every corner of the strip is within 0.5 um of a tie, its middle 20.5 um from both
    res = latchup(tie(0, 0), tie(42, 0), {"Activ": [(1.5, 0, 41.5, 1)]})
    assert res.worst_um == pytest.approx(20.5, abs=TOL)
    assert res.where_um[0] == pytest.approx(21.5, abs=TOL)
    assert not res.ok
    assert res.beyond[0][0] == pytest.approx(21.0, abs=TOL)
    assert res.beyond[0][2] == pytest.approx(22.0, abs=TOL)


def test_latchup_finds_worst_point_inside_an_area():
    # near-point ties at A (0, 0), B (40, 0), C (0, 30), D (25, 30) around a 40 x 30 um N+ area:
    # the worst point is the circumcentre of A, B and D at (20, 8.75), 21.83 um from each
    ties = [(0, 0), (40, 0), (0, 30), (25, 30)]
    dots = [(x - 0.001, y - 0.001, x + 0.001, y + 0.001) for x, y in ties]
    res = latchup({"Activ": [(0, 0, 40, 30)] + dots, "pSD": dots})
    assert res.ties == 4
    assert res.worst_um == pytest.approx(math.hypot(20.0, 8.75), abs=TOL)
    assert res.where_um == pytest.approx((20.0, 8.75), abs=0.05)


@pytest.mark.parametrize("first", ["near", "far"])
@pytest.mark.parametrize("far_is_vertical", [False, True])
def test_latchup_takes_the_worst_area(first, far_is_vertical):
    horizontal = lambda d: (5, 0, 1 + d, 1)
    vertical = lambda d: (0, 5, 1, 1 + d)
    near = (vertical if far_is_vertical else horizontal)(12.0)
    far = (horizontal if far_is_vertical else vertical)(18.0)
    areas = [near, far] if first == "near" else [far, near]
    res = latchup(tie(0, 0), {"Activ": areas})
    assert res.nplus_areas == 2
    assert res.worst_um == pytest.approx(18.0, abs=TOL)
    assert res.ok


def test_latchup_reads_through_the_hierarchy():
    layout = kdb.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("TOP"), layout.create_cell("CHILD")
    for name, boxes in merge(tie(0, 0), {"Activ": [(5, 0, 20, 1)]}).items():
        for box in boxes:
            child.shapes(layout.layer(*rules.LAYERS[name])).insert(kdb.DBox(*box))
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(100.0, 50.0)))
    res = rules.measure_latchup(layout)
    assert res.worst_um == pytest.approx(19.0, abs=TOL)
    assert res.where_um[0] == pytest.approx(120.0, abs=TOL)


def test_latchup_ignores_nwell_and_pplus_in_nwell():
    # N+ in NWell (an n tap) is not checked; P+ in NWell (a PMOS) is no substrate tie
    nwell = {"NWell": [(30, -5, 80, 10)], "Activ": [(60, 0, 70, 1), (31, 0, 32, 1)],
             "pSD": [(30.5, -0.5, 32.5, 1.5)]}
    res = latchup(tie(0, 0), {"Activ": [(5, 0, 20, 1)]}, nwell)
    assert res.worst_um == pytest.approx(19.0, abs=TOL)
    assert res.nplus_areas == 1 and res.ties == 1


def test_latchup_pplus_outside_nwell_is_a_tie():
    # the same P+ without NWell is a tie: the worst point moves from the far end (29 um)
    # to halfway between the ties at x = 1 and x = 31
    res = latchup(tie(0, 0), {"Activ": [(5, 0, 30, 1), (31, 0, 32, 1)], "pSD": [(30.5, -0.5, 32.5, 1.5)]})
    assert res.ties == 2
    assert res.worst_um == pytest.approx(15.0, abs=TOL)
    assert res.where_um[0] == pytest.approx(16.0, abs=TOL)


def test_latchup_ignores_pwell_block():
    res = latchup(tie(0, 0), {"Activ": [(5, 0, 20, 1), (5, 20, 60, 21)], "PWell.block": [(4, 19, 61, 22)]})
    assert res.worst_um == pytest.approx(19.0, abs=TOL)


def test_latchup_without_tie_fails():
    res = latchup({"Activ": [(5, 0, 20, 1)], "pSD": [(40, 40, 41, 41)]})
    assert res.ties == 0 and res.worst_um == math.inf and not res.ok
    assert "no substrate tie" in "\n".join(rules.report_latchup(res))


def test_latchup_without_nplus_cannot_run():
    with pytest.raises(rules.RuleError, match="no N\\+ active"):
        latchup(tie(0, 0))


def test_latchup_tie_without_cont_is_reported():
    res = latchup({"Activ": [(0, 0, 1, 1), (5, 0, 20, 1)], "pSD": [(-0.5, -0.5, 1.5, 1.5)]})
    assert res.ties_without_cont == 1
    assert res.worst_um == pytest.approx(19.0, abs=TOL)


# spacing beside wide lines

@pytest.mark.parametrize("gap, ok", [(0.21, False), (0.23, True)])
def test_metal1_space_beside_wide_line(gap, ok):
    res = space("M1.e", {"Metal1": [(0, 0, 0.35, 2), (0.35 + gap, 0, 0.55 + gap, 2)]})
    assert res.wide_lines == 1
    assert res.smallest_um == pytest.approx(gap, abs=0.001)
    assert res.where_um == pytest.approx((0.35 + gap / 2, 1.0), abs=TOL)
    assert res.ok is ok
    assert len(res.violations) == (0 if ok else 1)
    if not ok:
        distance, box = res.violations[0]
        assert distance == pytest.approx(gap, abs=0.001)
        assert box == pytest.approx((0.35, 0.0, 0.35 + gap, 2.0), abs=TOL)


@pytest.mark.parametrize("gap, ok", [(0.23, False), (0.25, True)])
def test_metal2_pair_of_wide_lines(gap, ok):
    res = space("M2.e", {"Metal2": [(0, 0, 0.5, 2), (0.5 + gap, 0, 1.0 + gap, 2)]})
    assert res.wide_lines == 2
    assert res.smallest_um == pytest.approx(gap, abs=0.001)
    assert res.ok is ok
    assert len(res.violations) == (0 if ok else 1)  # one space, though both lines are wide


@pytest.mark.parametrize("gaps", [(0.21, 0.23), (0.23, 0.21)])
def test_metal2_smallest_space_and_every_violation(gaps):
    x, boxes = 0.0, []
    for gap in gaps + (None,):
        boxes.append((x, 0, x + 0.5, 2))
        x += 0.5 + (gap or 0)
    res = space("M2.e", {"Metal2": boxes})
    assert res.smallest_um == pytest.approx(0.21, abs=0.001)
    assert [d for d, _ in res.violations] == pytest.approx([0.21, 0.23], abs=0.001)
    left = {round(box[0], 3): d for d, box in res.violations}
    assert left == pytest.approx({0.5: gaps[0], 1.0 + gaps[0]: gaps[1]}, abs=0.001)


@pytest.mark.parametrize("shapes", [
    {"Metal1": [(0, 0, 0.30, 2), (0.51, 0, 0.71, 2)]},  # 0.30 um is not wider than 0.30 um
    {"Metal1": [(0, 0, 0.35, 1.0), (0.56, 0, 0.76, 1.0)]},  # a run of 1.0 um is not more than 1.0 um
])
def test_metal1_rule_needs_width_and_run(shapes):
    assert space("M1.e", shapes).ok


def test_metal1_notch_beside_wide_line():
    res = space("M1.e", {"Metal1": [(0, 0, 2, 2), (0, 2.2, 2, 4), (0, 0, 0.35, 4)]})
    assert res.smallest_um == pytest.approx(0.2, abs=0.001)
    assert not res.ok


def test_metal_wide_rule_over_ten_um():
    shapes = {"Metal1": [(0, 0, 10.5, 11), (11, 0, 21.5, 11)]}
    assert space("M1.e", shapes).ok
    res = space("M1.f", shapes)
    assert res.smallest_um == pytest.approx(0.5, abs=0.001)
    assert not res.ok


def test_topmetal2_wide_rule_outside_inductor():
    shapes = {"TopMetal2": [(0, 0, 5.5, 60), (10, 0, 15.5, 60)]}
    res = space("TM2.bR", shapes)
    assert res.smallest_um == pytest.approx(4.5, abs=0.001)
    assert not res.ok
    assert space("TM2.bR", dict(shapes, IND=[(-1, -1, 17, 61)])).wide_lines == 0


def test_undrawn_metal_is_not_checked():
    res = space("M3.e", {"Metal1": [(0, 0, 1, 1)]})
    assert not res.drawn
    assert "not drawn, not checked" in rules.report_space(res)[0]


# whole check and command line

def good_layout():
    return merge(tie(0, 0), {
        "Activ": [(5, 0, 20, 1)],
        "NWell": [(30, -5, 40, 10)],
        "Metal1": [(0, 5, 0.35, 7), (0.58, 5, 0.78, 7)],
        "Metal2": [(0, 10, 0.5, 12), (0.75, 10, 1.25, 12)],
    })


@pytest.mark.parametrize("absent", ["Activ", "Metal1", "NWell", "pSD"])
def test_missing_layer_cannot_pass(absent):
    shapes = good_layout()
    del shapes[absent]
    with pytest.raises(rules.RuleError, match=absent):
        rules.check(*draw(shapes))


def test_required_layer_can_be_added():
    with pytest.raises(rules.RuleError, match="Metal3"):
        rules.check(*draw(good_layout()), required=rules.REQUIRED + ("Metal3",))


def test_check_passes_good_layout():
    ok, lines = rules.check(*draw(good_layout()))
    assert ok, lines
    assert lines[-1] == "rules: PASS"


def write(tmp_path, shapes, name="t.gds"):
    layout, _ = draw(shapes)
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)


def test_command_line_pass(tmp_path):
    out = run(write(tmp_path, good_layout()))
    assert out.returncode == 0, out.stdout + out.stderr
    assert "worst distance 19.000 um at (20.000, " in out.stdout
    assert "limit 20.000 um: PASS" in out.stdout
    assert "smallest space 0.230 um" in out.stdout
    assert "smallest space 0.250 um" in out.stdout
    assert out.stdout.rstrip().endswith("rules: PASS")


def test_command_line_fail(tmp_path):
    shapes = good_layout()
    shapes["Activ"][-1] = (5, 0, 22, 1)
    shapes["Metal2"][-1] = (0.73, 10, 1.23, 12)
    out = run(write(tmp_path, shapes), "--cell", "TOP")
    assert out.returncode == 1, out.stdout + out.stderr
    assert "worst distance 21.000 um" in out.stdout
    assert "M2.e violation: space 0.230 um at (0.500, 10.000)-(0.730, 12.000)" in out.stdout
    assert "rules: FAIL (LU.b, M2.e)" in out.stdout


def test_command_line_cannot_check(tmp_path):
    out = run(tmp_path / "absent.gds")
    assert out.returncode == 2 and "no such file" in out.stderr
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    out = run(garbage)
    assert out.returncode == 2 and "cannot read" in out.stderr
    path = write(tmp_path, good_layout())
    out = run(path, "--cell", "NOPE")
    assert out.returncode == 2 and "no cell named 'NOPE'" in out.stderr
    shapes = good_layout()
    del shapes["Metal1"]
    out = run(write(tmp_path, shapes, "nometal.gds"))
    assert out.returncode == 2 and "Metal1 (8/0)" in out.stderr
