import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import band_switch  # noqa: E402

VDD = 1.2


def pwl_points(line):
    values = [float(field) for field in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def pins_record(sources, stop):
    """band0 and band1 as the pwl sources drive them, on a grid that does not hold the corners."""
    time = np.linspace(0.0, stop, 400001)
    levels = {}
    for line in sources.splitlines():
        name = line.split()[1]
        corners, values = pwl_points(line)
        levels[name] = np.interp(time, corners, values)
    return time, levels["band0"], levels["band1"]


def common_mode_record(taus, kicks=(0.08, -0.06, 0.12, -0.1), steps=(0.01, -0.01, 0.02, -0.02), seed=9):
    """Output common mode with a 1 kHz ripple, kicked and stepped at every edge of the bench."""
    _, edges = band_switch.band_sources(VDD)
    starts = [edge - band_switch.EDGE_S / 2 for edge in edges]
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([[0.0, band_switch.STOP_S], starts,
                                     rng.uniform(0.0, band_switch.STOP_S, 60000)]))
    level = 0.45 + 0.5e-3 * np.sin(2 * math.pi * band_switch.TONE_HZ * time)
    for start, tau, kick, step in zip(starts, taus, kicks, steps):
        after = time > start
        level[after] += step + kick * np.exp(-(time[after] - start) / tau)
    return time, level, starts


# drive

def test_sources_switch_each_bit_both_ways_rail_to_rail():
    sources, edges = band_switch.band_sources(VDD)
    lines = sources.splitlines()
    assert [line.split()[:3] for line in lines] == [["vband0", "band0", "0"], ["vband1", "band1", "0"]]
    for line in lines:
        corners, values = pwl_points(line)
        assert np.all(np.diff(corners) > 0.0)
        assert set(values) == {0.0, VDD}
        assert values[0] == 0.0 and values[-1] == 0.0
        rises = np.flatnonzero(np.diff(values) > 0)
        assert len(rises) == 1
        assert corners[rises[0] + 1] - corners[rises[0]] == pytest.approx(100e-9, rel=1e-6)
    assert np.all(np.diff(edges) >= band_switch.SPACING_S * (1 - 1e-9))
    window = band_switch.PERIODS / band_switch.TONE_HZ
    assert edges[0] > window and edges[-1] < band_switch.STOP_S - window


def test_run_starts_from_the_operating_point():
    top, _ = band_switch.switching_top(VDD)
    assert "vdd vdd 0 dc {vdd}" in top
    runs = [line.split() for line in band_switch.record_control().splitlines() if line.startswith("tran ")]
    assert len(runs) == 1 and "uic" not in runs[0]
    assert float(runs[0][2]) == pytest.approx(band_switch.STOP_S)


def test_top_puts_band_pins_on_the_sources():
    top, edges = band_switch.switching_top(VDD)
    instances = [line for line in top.splitlines() if line.startswith("xdut ")]
    assert len(instances) == 1
    assert instances[0].split()[-3:] == ["band0", "band1", "patgyr"]
    assert "vband0 band0 0 pwl(" in top and "vband1 band1 0 pwl(" in top
    assert len(edges) == len(band_switch.EVENTS)


def test_edges_read_back_from_the_pins():
    sources, planned = band_switch.band_sources(VDD)
    time, band0, band1 = pins_record(sources, band_switch.STOP_S)
    assert band_switch.edge_times(time, band0, band1, VDD) == pytest.approx(planned, abs=1e-9)


def test_edges_in_another_order_fail():
    sources, _ = band_switch.band_sources(VDD)
    time, band0, band1 = pins_record(sources, band_switch.STOP_S)
    with pytest.raises(ValueError, match="expected"):
        band_switch.edge_times(time, band1, band0, VDD)
    with pytest.raises(ValueError, match="expected"):
        band_switch.edge_times(time, band0, np.zeros_like(band1), VDD)
    with pytest.raises(ValueError, match="expected"):
        band_switch.edge_times(time, VDD - band0, band1, VDD)
    with pytest.raises(ValueError):
        band_switch.edge_times(time[:-1], band0, band1, VDD)


# figures

@pytest.mark.parametrize("taus", [(5e-6, 20e-6, 10e-6, 40e-6), (40e-6, 10e-6, 20e-6, 5e-6)])
def test_worst_recovery_in_either_order(taus):
    time, level, starts = common_mode_record(taus)
    figures = band_switch.recovery_figures(time, level, starts)
    names = [f"{name}_{direction}" for name, direction in band_switch.EVENTS]
    recoveries = [figures[f"recovery_{name}_us"] for name in names]
    expected = [tau * math.log(abs(kick) / 5e-3) * 1e6 for tau, kick in zip(taus, (0.08, -0.06, 0.12, -0.1))]
    assert recoveries == pytest.approx(expected, rel=0.05)
    assert figures["recovery_us"] == max(recoveries)
    assert np.argmax(recoveries) == np.argmax(expected) == taus.index(40e-6)
    assert [figures[f"step_{name}_mv"] for name in names] == pytest.approx([10.0, -10.0, 20.0, -20.0], abs=1e-3)


def test_figures_need_all_four_edges():
    time, level, starts = common_mode_record((5e-6, 20e-6, 10e-6, 40e-6))
    with pytest.raises(ValueError, match="expected 4"):
        band_switch.recovery_figures(time, level, starts[:3])
    with pytest.raises(ValueError):
        band_switch.recovery_figures(time, np.where(time > 5e-3, np.nan, level), starts)


def test_common_mode_not_settled_before_its_window_fails():
    # a 250 us time constant leaves the second edge's kick above 5 mV when its settled window begins
    time, level, starts = common_mode_record((5e-6, 250e-6, 10e-6, 40e-6))
    with pytest.raises(ValueError, match="settling"):
        band_switch.recovery_figures(time, level, starts)
