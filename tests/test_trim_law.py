import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import trimming  # noqa: E402
import wholefilter  # noqa: E402

TRIMMED = [instance for instance, _, _, element in blocks.INSTANCES if element != "G_in"]


def geometric_table(ratios):
    """Every trimmed gm grows by its own ratio per code; gm_in stays put."""
    table = {}
    for code in range(wholefilter.CODES):
        entry = {"gm_in": {"gm": 0.7e-6}}
        for instance in TRIMMED:
            entry[instance] = {"gm": 1e-6 * ratios.get(instance, 1.02) ** code}
        table[code] = entry
    return table


def test_geometric_law():
    law = blocks.trim_law(geometric_table({}))
    assert law["gm_code0_ratio"] == pytest.approx(1.02 ** -16)
    assert law["gm_code31_ratio"] == pytest.approx(1.02 ** 15)
    assert law["gm_step_max_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("first, second", [("gm_src", "gyr_b_fwd"), ("gyr_b_fwd", "gm_src")])
def test_worst_instance_counts_in_either_order(first, second):
    law = blocks.trim_law(geometric_table({first: 1.01, second: 1.03}))
    assert law["gm_code0_ratio"] == pytest.approx(1.01 ** -16)
    assert law["gm_code31_ratio"] == pytest.approx(1.01 ** 15)
    assert law["gm_step_max_pct"] == pytest.approx(3.0)


def test_falling_step_counts_as_a_step():
    table = geometric_table({})
    for code in range(20, wholefilter.CODES):
        table[code]["gm_load"]["gm"] *= 0.95 / 1.02
    assert blocks.trim_law(table)["gm_step_max_pct"] == pytest.approx(5.0)


def test_input_gm_is_not_part_of_the_law():
    table = geometric_table({})
    table[31]["gm_in"]["gm"] = 5e-6
    assert blocks.trim_law(table)["gm_step_max_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("change", ["drop_code", "drop_instance", "nan", "zero"])
def test_incomplete_or_garbled_table_fails(change):
    table = geometric_table({})
    if change == "drop_code":
        del table[7]
    elif change == "drop_instance":
        del table[7]["gyr_a_fwd"]
    elif change == "nan":
        table[7]["gyr_a_fwd"]["gm"] = np.nan
    else:
        table[7]["gyr_a_fwd"]["gm"] = 0.0
    with pytest.raises(RuntimeError):
        blocks.trim_law(table)


# reach from the three codes a bisecting search characterises

def three_codes(table):
    return {code: table[code] for code in (0, wholefilter.MID_CODE, wholefilter.CODES - 1)}


def test_reach_from_three_codes():
    reach = trimming.reach(three_codes(geometric_table({})))
    assert reach["gm_code0_ratio"] == pytest.approx(1.02 ** -16)
    assert reach["gm_code31_ratio"] == pytest.approx(1.02 ** 15)


@pytest.mark.parametrize("first, second", [("gm_src", "gyr_b_fwd"), ("gyr_b_fwd", "gm_src")])
def test_reach_takes_the_worst_instance_in_either_order(first, second):
    reach = trimming.reach(three_codes(geometric_table({first: 1.01, second: 1.03})))
    assert reach["gm_code0_ratio"] == pytest.approx(1.01 ** -16)
    assert reach["gm_code31_ratio"] == pytest.approx(1.01 ** 15)


@pytest.mark.parametrize("change", ["missing code", "missing instance", "zero", "text"])
def test_reach_fails_on_a_missing_or_garbled_table(change):
    table = three_codes(geometric_table({}))
    if change == "missing code":
        del table[wholefilter.MID_CODE]
    elif change == "missing instance":
        del table[0]["gyr_a_back"]
    elif change == "zero":
        table[31]["gm_load"]["gm"] = 0.0
    else:
        table[31]["gm_load"]["gm"] = "1 uS"
    with pytest.raises(RuntimeError, match="reach"):
        trimming.reach(table)
