import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gm_block  # noqa: E402

THERMAL_VOLTAGE = 0.025


def stack(vds=0.3, vdss=0.1):
    return {device: (vds, vdss) for device in gm_block.STACK}


def test_stack_figures_of_an_even_stack():
    margin, cascode = gm_block.stack_figures(stack(0.3, 0.1), THERMAL_VOLTAGE)
    assert margin == pytest.approx(8.0)
    assert cascode == pytest.approx(12.0)


def test_stack_margin_takes_the_worst_device_in_either_order():
    for low, high in (("xloadn", "xtailp"), ("xtailp", "xloadn")):
        devices = stack()
        devices[low] = (0.15, 0.125)
        devices[high] = (0.5, 0.45)
        margin, _ = gm_block.stack_figures(devices, THERMAL_VOLTAGE)
        assert margin == pytest.approx(1.0)


def test_stack_margin_keeps_its_sign_below_saturation():
    devices = stack()
    devices["xpairp"] = (0.1, 0.15)
    margin, _ = gm_block.stack_figures(devices, THERMAL_VOLTAGE)
    assert margin == pytest.approx(-2.0)


def test_cascode_vds_takes_the_lower_cascode_only():
    for first, second in ((0.1, 0.2), (0.2, 0.1)):
        devices = stack()
        devices["xcascp"] = (first, 0.05)
        devices["xcascn"] = (second, 0.05)
        devices["xloadp"] = (0.06, 0.05)
        _, cascode = gm_block.stack_figures(devices, THERMAL_VOLTAGE)
        assert cascode == pytest.approx(4.0)


def test_stack_figures_refuse_a_missing_device():
    devices = stack()
    del devices["xcascn"]
    with pytest.raises(ValueError, match="xcascn"):
        gm_block.stack_figures(devices, THERMAL_VOLTAGE)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_stack_figures_refuse_a_garbled_operating_point(value):
    devices = stack()
    devices["xtailn"] = (value, 0.1)
    with pytest.raises(ValueError, match="xtailn"):
        gm_block.stack_figures(devices, THERMAL_VOLTAGE)


@pytest.mark.parametrize("thermal_voltage", [0.0, -0.025, math.nan])
def test_stack_figures_refuse_a_bad_thermal_voltage(thermal_voltage):
    with pytest.raises(ValueError, match="thermal voltage"):
        gm_block.stack_figures(stack(), thermal_voltage)


def test_least_takes_the_smallest_match_in_either_order():
    for order in ((2.0, 0.5), (0.5, 2.0)):
        figures = {"stack_margin_unit_ut": order[0], "stack_margin_gyrator_ut_code31": order[1],
                   "stack_margin_ut_other": -9.0}
        assert gm_block.least(figures, r"stack_margin_(unit|gyrator)_ut(_code\d+)?") == 0.5


def test_least_refuses_when_nothing_matches():
    with pytest.raises(ValueError, match="no figure"):
        gm_block.least({"gm_unit_us": 1.0}, r"stack_margin_(unit)_ut")


def test_worst_offset_takes_the_largest_magnitude_with_either_sign():
    figures = {"cm_offset_unit_mv": 3.0, "cm_offset_gyrator_mv_band3": -12.5, "cm_offset_input_mv_code31": 7.0,
               "cm_offset_other_mv": 100.0}
    assert gm_block.worst_offset(figures, r"cm_offset_(unit|gyrator|input)_mv(_band3)?(_code\d+)?") == 12.5


def test_worst_offset_takes_the_worst_in_either_order():
    pattern = r"cm_offset_(unit|gyrator)_mv(_band3)?"
    for first, second in ((4.0, -9.0), (-9.0, 4.0), (9.0, -4.0), (-4.0, 9.0)):
        figures = {"cm_offset_unit_mv": first, "cm_offset_gyrator_mv_band3": second}
        assert gm_block.worst_offset(figures, pattern) == 9.0


def test_worst_offset_refuses_when_nothing_matches():
    with pytest.raises(ValueError, match="no figure"):
        gm_block.worst_offset({"cm_rest_unit_mv": 1.0}, r"cm_offset_(unit)_mv")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_worst_offset_refuses_a_garbled_figure(value):
    figures = {"cm_offset_unit_mv": 1.0, "cm_offset_input_mv_band3": value}
    with pytest.raises(ValueError, match="cm_offset_input_mv_band3"):
        gm_block.worst_offset(figures, r"cm_offset_(unit|input)_mv(_band3)?")


def block_figures(stack=2.0, cascode=6.0, ratio=200.0, offset=1.0):
    """Per-kind figures of one gm_block run, every one at the same value."""
    figures = {}
    for kind in gm_block.KINDS:
        for code_suffix in gm_block.CODES.values():
            figures[f"gm_over_gout_{kind}{code_suffix}"] = ratio
            for band_suffix in gm_block.BANDS.values():
                tag = band_suffix + code_suffix
                figures[f"stack_margin_{kind}_ut{tag}"] = stack
                figures[f"cascode_vds_{kind}_ut{tag}"] = cascode
                figures[f"cm_offset_{kind}_mv{tag}"] = offset
    return figures


def test_summary_of_even_figures():
    found = gm_block.summary(block_figures())
    assert found == {"stack_margin_ut": 2.0, "cascode_vds_ut": 6.0, "gm_over_gout_min": 200.0,
                     "cm_offset_band0_mv": 1.0, "cm_offset_band3_mv": 1.0, "cm_offset_mv": 1.0}


def test_summary_covers_band_code_3():
    figures = block_figures()
    figures["stack_margin_gyrator_ut_band3_code31"] = 0.5
    figures["cascode_vds_input_ut_band3_code0"] = 3.0
    figures["cm_offset_unit_mv_band3_code0"] = -18.0
    figures["cm_offset_input_mv_code31"] = 4.0
    found = gm_block.summary(figures)
    assert found["stack_margin_ut"] == 0.5
    assert found["cascode_vds_ut"] == 3.0
    assert found["cm_offset_band0_mv"] == 4.0
    assert found["cm_offset_band3_mv"] == 18.0
    assert found["cm_offset_mv"] == 18.0


def test_summary_refuses_a_missing_band():
    figures = {name: value for name, value in block_figures().items() if "_band3" not in name}
    with pytest.raises(ValueError, match="no figure"):
        gm_block.summary(figures)


def test_stack_deck_prints_every_figure_that_main_reads():
    control = gm_block.stack_control_text()
    for kind in gm_block.KINDS:
        for band_suffix in gm_block.BANDS.values():
            for code_suffix in gm_block.CODES.values():
                tag = band_suffix + code_suffix
                assert f'echo "cm_offset_{kind}_mv{tag} = ' in control
                for device in gm_block.STACK:
                    assert f'echo "vds_{kind}_{device}{tag} = ' in control
                    assert f'echo "vdss_{kind}_{device}{tag} = ' in control


# gm parameters read from the filter netlists

import netlists  # noqa: E402

TOP = """.subckt patgyr a b
xgm_in inp inn n1p n1n cmc_in g_in vdd vss gm lrd=2219u lpair=8u ; comment lrd=1u
xgm_src n1n n1p n1p n1n cmc_src g_src vdd vss gm lrd=875u
.ends patgyr
"""
CORE = "xgm_fwd in_p in_n mid_p mid_n cmc_fwd ib_fwd vdd vss gm\n+ lrd=550u\n"


def test_gm_lengths_keeps_every_parameter_of_each_sizing():
    assert netlists.gm_lengths(TOP, CORE) == {"in": "lrd=2219u lpair=8u", "unit": "lrd=875u",
                                              "gyrator": "lrd=550u"}


def test_gm_lengths_of_the_filter_netlists():
    found = netlists.gm_lengths()
    assert set(found) == {"in", "unit", "gyrator"}
    assert all(value.startswith("lrd=") for value in found.values())


@pytest.mark.parametrize("top", [TOP.replace("xgm_src", "xgm_other"),
                                 TOP + "xgm_src n1n n1p n1p n1n cmc_src g_src vdd vss gm lrd=875u\n",
                                 TOP.replace("lrd=875u", "lpair=4u"),
                                 TOP.replace("lpair=8u", "lpair")])
def test_gm_lengths_refuses_a_missing_or_garbled_instance(top):
    with pytest.raises(RuntimeError):
        netlists.gm_lengths(top, CORE)
