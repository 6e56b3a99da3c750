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
