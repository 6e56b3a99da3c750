import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings_record.py"
spec = importlib.util.spec_from_file_location("crossings_record", SCRIPT)
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def figures_section(bench, columns, rows):
    lines = ["Figures", "-------", "", "text", "", bench, "~" * len(bench), ""]
    lines += record.table(["figure", *columns], rows)
    return "head\n\n" + "\n".join(lines) + "\n"


def test_reads_the_figures_that_it_types_out():
    text = figures_section("gm_block", ["tt", "slow_cold"], [["gm_us", "1.0", "2.0"], ["noise", "", "3.5"]])
    assert record.read_figures(text) == {"gm_block": {"gm_us": {"tt": "1.0", "slow_cold": "2.0"},
                                                      "noise": {"tt": "", "slow_cold": "3.5"}}}


@pytest.mark.parametrize("text", ["no section here\n",
                                  figures_section("gm_block", ["tt", "slow_cold"], [["gm_us", "1.0"]])])
def test_a_garbled_earlier_record_fails(text):
    with pytest.raises(ValueError):
        record.read_figures(text)


def test_a_move_is_listed_with_its_folder_and_both_values():
    before = {"gm_block": {"gm_us": {"tt": "1.0", "slow_cold": "2.0"}, "vcm_v": {"tt": "0.44", "slow_cold": "0.45"}}}
    after = {"gm_block": {"gm_us": {"tt": "1.0", "slow_cold": "1.0"}, "vcm_v": {"tt": "0.441", "slow_cold": "0.45"}}}
    rows, compared = record.moved(before, after)
    # 2.0 to 1.0 is a factor of 2; 0.44 to 0.441 is under the threshold
    assert rows == [["gm_block", "gm_us", "slow_cold", "2.0", "1.0"]]
    assert compared == 4


@pytest.mark.parametrize("order", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_the_larger_move_is_the_one_listed_in_either_order(order):
    small, large = order
    before = {"b": {"f": {small: "10", large: "10"}, "g": {small: "10", large: "10"}}}
    after = {"b": {"f": {small: "11", large: "20"}, "g": {small: "13", large: "10"}}}
    rows, _ = record.moved(before, after)
    # f moved most at its large folder (50%), and f before g (50% against 23%)
    assert rows == [["b", "f", large, "10", "20"], ["b", "g", small, "10", "13"]]


def test_a_value_near_zero_is_judged_against_the_figure_s_size():
    before = {"b": {"offset_mv": {"tt": "0.01", "fast_hot": "10"}}}
    after = {"b": {"offset_mv": {"tt": "-0.02", "fast_hot": "10.1"}}}
    assert record.moved(before, after)[0] == []


def test_figures_in_only_one_record_are_not_compared():
    rows, compared = record.moved({"b": {"f": {"tt": "1"}}}, {"b": {"f": {"ff": "5"}, "h": {"tt": "2"}}})
    assert rows == [] and compared == 0


def test_a_run_folder_that_would_make_a_reference_is_escaped_and_read_back():
    columns = ["tt_at_-20C_1.08V", "slow_cold"]
    text = figures_section("noise", columns, [["edge_khz", "7.35", "7.37"]])
    assert "tt_at\\_-20C_1.08V" in text
    assert record.read_figures(text) == {"noise": {"edge_khz": {"tt_at_-20C_1.08V": "7.35", "slow_cold": "7.37"}}}
