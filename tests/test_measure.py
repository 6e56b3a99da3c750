import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import measure

SWEEP = np.logspace(0.0, 5.0, 251)


def first_order_db(f, fc):
    return -10.0 * np.log10(1.0 + (f / fc) ** 2)


def curve(points):
    """Gain in dB, linear in log f between (f, dB) breakpoints, on SWEEP plus the breakpoints."""
    corners, gains = (np.array(column) for column in zip(*points))
    near = np.isclose(SWEEP[:, None], corners, rtol=1e-9, atol=0.0).any(axis=1)
    f = np.sort(np.concatenate([SWEEP[~near], corners]))
    return f, np.interp(np.log(f), np.log(corners), gains)


# passband and stopband figures

def test_first_order_figures():
    fc = 10e3
    g = first_order_db(SWEEP, fc)
    assert measure.passband_max_db(SWEEP, g) == pytest.approx(0.0, abs=1e-6)
    assert measure.ripple_db(SWEEP, g) == pytest.approx(10.0 * math.log10(1.49), abs=1e-3)
    assert measure.atten_db(SWEEP, g) == pytest.approx(10.0 * math.log10(2.21), abs=1e-3)
    assert measure.edge_hz(SWEEP, g) == pytest.approx(fc * math.sqrt(10.0**0.1 - 1.0), rel=2e-3)


def test_edge_interpolates_in_log_frequency():
    f = np.array([1.0, 100.0, 1000.0, 10000.0])
    g = np.array([0.0, 0.0, 0.0, -4.0])
    assert measure.edge_hz(f, g, f_hi=1000.0) == pytest.approx(10.0**3.25, rel=1e-9)


def test_edge_is_relative_to_passband_peak():
    f, g = curve([(1.0, -9.0), (3e3, -8.5), (6e3, -9.2), (8e3, -9.3), (1e4, -10.5), (1e5, -40.0)])
    level = -8.5 - 1.0
    expected = 8e3 * (1e4 / 8e3) ** ((level - -9.3) / (-10.5 - -9.3))
    assert measure.edge_hz(f, g) == pytest.approx(expected, rel=1e-9)


def test_edge_rejects_rising_and_flat_curves():
    with pytest.raises(ValueError, match="first point"):
        measure.edge_hz(SWEEP, -first_order_db(SWEEP, 1e3) - 30.0 * (SWEEP > 5e3))
    with pytest.raises(ValueError, match="never falls"):
        measure.edge_hz(SWEEP, np.zeros_like(SWEEP))


def test_attenuation_takes_stopband_lobe():
    f, g = curve([(1.0, 0.0), (7e3, -0.5), (11e3, -30.0), (15e3, -50.0), (20e3, -25.0), (1e5, -40.0)])
    assert measure.atten_db(f, g) == pytest.approx(25.0, abs=1e-9)


def test_attenuation_interpolates_stopband_edge():
    f, g = curve([(1.0, 0.0), (7e3, 0.0), (10e3, -10.0), (12e3, -40.0), (1e5, -60.0)])
    expected = 10.0 + 30.0 * math.log(11e3 / 10e3) / math.log(12e3 / 10e3)
    assert measure.atten_db(f, g) == pytest.approx(expected, rel=1e-9)


def test_ripple_counts_band_edge_value():
    f, g = curve([(1.0, 0.0), (3e3, -0.2), (6e3, 0.0), (8e3, -1.6), (1e5, -40.0)])
    expected = 1.6 * math.log(7e3 / 6e3) / math.log(8e3 / 6e3)
    assert measure.ripple_db(f, g) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("ripple, atten, expected", [
    (0.9, 30.0, 0.1),
    (0.2, 20.5, 0.5),
])
def test_mask_margin_takes_worse_side(ripple, atten, expected):
    f, g = curve([(1.0, 0.0), (3e3, -ripple), (6e3, 0.0), (7e3, 0.0), (11e3, -atten), (1e5, -atten - 10.0)])
    assert measure.mask_margin_db(f, g) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values", [[0.3, -0.2, 1.5], [1.5, -0.2, 0.3], [-0.2, 0.3]])
def test_worst_in_any_order(values):
    assert measure.worst(values) == -0.2


# transient distortion

def distorted_record(seed=7):
    f0 = 1e3
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.sort(rng.uniform(0.0, 12e-3, 30000)), [12e-3]])
    w = 2.0 * math.pi * f0 * t
    v = (0.6 + 0.1 * np.sin(w) + 0.002 * np.sin(2 * w + 0.3) + 0.005 * np.sin(3 * w + 1.0)
         + 0.001 * np.sin(9 * w) + 0.05 * np.sin(10 * w))
    v = v + 0.02 * (t < 1.5e-3)
    return t, v, f0


def test_thd_of_known_harmonics():
    t, v, f0 = distorted_record()
    expected = 10.0 * math.log10((0.002**2 + 0.005**2 + 0.001**2) / 0.1**2)
    assert measure.thd_dbc(t, v, f0, 10) == pytest.approx(expected, abs=0.01)
    assert measure.thd_dbc(t, v, f0, 12) == pytest.approx(expected, abs=0.5)


def test_thd_needs_enough_periods():
    t, v, f0 = distorted_record()
    with pytest.raises(ValueError, match="12 whole periods"):
        measure.thd_dbc(t, v, f0, 13)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, v, f0, 0)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, v, f0, 2.5)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, v, -f0, 4)


def test_thd_rejects_garbled_records():
    t, v, f0 = distorted_record()
    with pytest.raises(ValueError, match="strictly increasing"):
        measure.thd_dbc(t[::-1], v, f0, 4)
    with pytest.raises(ValueError, match="non-finite"):
        measure.thd_dbc(t, np.where(t > 6e-3, np.nan, v), f0, 4)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, v[:-1], f0, 4)
    with pytest.raises(ValueError):
        measure.thd_dbc([], [], f0, 1)


# noise integration

def test_white_noise_integral():
    onoise = np.full_like(SWEEP, 1e-6)
    expected = math.sqrt(6900.0) / 0.35
    assert measure.input_noise_uvrms(SWEEP, onoise, 0.35) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_integral():
    onoise = 1e-6 * np.sqrt(1e3 / SWEEP)
    expected = 1e-6 * math.sqrt(1e3 * math.log(70.0)) / 0.5 * 1e6
    assert measure.input_noise_uvrms(SWEEP, onoise, 0.5) == pytest.approx(expected, rel=1e-9)


def test_noise_band_limits_are_used():
    onoise = np.full_like(SWEEP, 1e-6)
    assert measure.input_noise_uvrms(SWEEP, onoise, 1.0, 1e3, 4e3) == pytest.approx(math.sqrt(3e3), rel=1e-9)


def test_noise_rejects_bad_input():
    onoise = np.full_like(SWEEP, 1e-6)
    with pytest.raises(ValueError, match="outside"):
        measure.input_noise_uvrms(SWEEP[:150], onoise[:150], 0.35)
    with pytest.raises(ValueError, match="positive"):
        measure.input_noise_uvrms(SWEEP, onoise, 0.0)
    with pytest.raises(ValueError, match="positive"):
        measure.input_noise_uvrms(SWEEP, np.where(SWEEP > 1e3, 0.0, onoise), 0.35)
    with pytest.raises(ValueError):
        measure.input_noise_uvrms(SWEEP, onoise, "0.35 V/V")


# loop stability

def fixture_loop(f, count):
    single = 200.0 / ((1 + 1j * f / 300.0) * (1 + 1j * f / 60e3) * (1 + 1j * f / 200e3))
    return sum(single for _ in range(count))


def expected_margin(count):
    def magnitude_error(f):
        return abs(fixture_loop(f, count)) - 1.0

    crossing = brentq(magnitude_error, 300.0, 1e7, xtol=1e-6)
    return 180.0 - math.degrees(math.atan(crossing / 300.0) + math.atan(crossing / 60e3)
                                + math.atan(crossing / 200e3))


def test_phase_margin_of_parallel_loops():
    f = np.logspace(0.0, 7.0, 701)
    margins = [measure.phase_margin_deg(f, fixture_loop(f, count)) for count in (1, 2, 3)]
    for count, margin in zip((1, 2, 3), margins):
        assert margin == pytest.approx(expected_margin(count), abs=0.2)
    assert margins[0] - margins[1] > 10.0
    assert margins[1] - margins[2] > 5.0
    assert measure.worst(margins) == margins[2]
    assert measure.worst(margins[::-1]) == margins[2]


def test_phase_margin_unwraps_past_180():
    f = np.logspace(0.0, 7.0, 701)
    loop = 1e4 / (1 + 1j * f / 10.0) ** 3
    crossing = 10.0 * math.sqrt(1e4 ** (2.0 / 3.0) - 1.0)
    expected = 180.0 - 3.0 * math.degrees(math.atan(crossing / 10.0))
    assert expected < 0.0
    assert measure.phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_needs_a_crossing():
    f = np.logspace(0.0, 7.0, 701)
    with pytest.raises(ValueError, match="first point"):
        measure.phase_margin_deg(f, 0.5 * fixture_loop(f, 1) / 200.0)
    with pytest.raises(ValueError, match="never falls"):
        measure.phase_margin_deg(f[:300], fixture_loop(f[:300], 1))



def test_half_broken_node_reads_no_margin():
    # one of two loops at a node broken: T / (1 + T_other) stays below 1 and must not pass as a margin
    f = np.logspace(0.0, 7.0, 701)
    loop = fixture_loop(f, 1)
    other = 1.5 * loop
    with pytest.raises(ValueError, match="first point"):
        measure.phase_margin_deg(f, loop / (1.0 + other))


# missing and garbled sweeps

@pytest.mark.parametrize("function", [measure.passband_max_db, measure.ripple_db, measure.atten_db,
                                      measure.edge_hz, measure.mask_margin_db])
def test_sweep_functions_reject_bad_input(function):
    g = first_order_db(SWEEP, 5e3)
    with pytest.raises(ValueError):
        function([], [])
    with pytest.raises(ValueError):
        function(SWEEP, g[:-1])
    with pytest.raises(ValueError):
        function(SWEEP[::-1], g)
    with pytest.raises(ValueError):
        function(SWEEP, np.where(SWEEP > 2e3, np.nan, g))
    with pytest.raises(ValueError):
        function(["1", "x"], [0.0, -1.0])
    with pytest.raises(ValueError):
        function(SWEEP[:100], g[:100])
    with pytest.raises(ValueError):
        function(None, None)


def test_worst_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([0.2, float("nan")])
    with pytest.raises(ValueError):
        measure.worst(["low", "high"])


# harmonics and gain at one frequency

def edge_record(seed=11):
    f0 = 7e3
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.sort(rng.uniform(0.0, 3e-3, 40000)), [3e-3]])
    w = 2.0 * math.pi * f0 * t
    v = 0.5 + 0.03 * np.sin(w + 0.2) + 0.0006 * np.sin(3 * w - 1.1) + 0.0002 * np.sin(5 * w)
    v = v + 0.01 * np.sin(w) * (t < 0.5e-3)
    return t, v, f0


def test_harmonic_amplitudes_of_known_tone():
    t, v, f0 = edge_record()
    fundamental, second, third = measure.harmonic_amplitudes(t, v, f0, 14, (1, 2, 3))
    assert fundamental == pytest.approx(0.03, rel=1e-4)
    assert second == pytest.approx(0.0, abs=1e-7)
    assert third == pytest.approx(0.0006, rel=1e-3)
    assert measure.harmonic_amplitudes(t, v, f0, 14, (3, 1)) == pytest.approx([third, fundamental], rel=1e-12)


def test_harmonic_amplitudes_need_whole_periods_and_orders():
    t, v, f0 = edge_record()
    with pytest.raises(ValueError, match="21 whole periods"):
        measure.harmonic_amplitudes(t, v, f0, 22, (1,))
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(t, v, f0, 0, (1,))
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(t, v, f0, 3.5, (1,))
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(t, v, f0, 4, ())
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(t, v, f0, 4, (0, 1))
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(t, v, f0, 4, (200,))
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(t, v, "7 kHz", 4, (1,))


def test_harmonic_amplitudes_reject_garbled_records():
    t, v, f0 = edge_record()
    with pytest.raises(ValueError, match="strictly increasing"):
        measure.harmonic_amplitudes(t[::-1], v, f0, 4, (1,))
    with pytest.raises(ValueError, match="non-finite"):
        measure.harmonic_amplitudes(t, np.where(t > 2e-3, np.inf, v), f0, 4, (1,))
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(t, v[:-1], f0, 4, (1,))
    with pytest.raises(ValueError):
        measure.harmonic_amplitudes(None, None, f0, 4, (1,))


def test_gain_at_one_frequency():
    g = first_order_db(SWEEP, 10e3)
    assert measure.gain_at_db(SWEEP, g, 10e3) == pytest.approx(-10.0 * math.log10(2.0), abs=2e-3)
    f, g = curve([(1.0, 0.0), (5e3, -1.0), (10e3, -7.0), (1e5, -40.0)])
    expected = -1.0 - 6.0 * math.log(7e3 / 5e3) / math.log(2.0)
    assert measure.gain_at_db(f, g, 7e3) == pytest.approx(expected, rel=1e-9)


def test_gain_at_rejects_bad_input():
    g = first_order_db(SWEEP, 10e3)
    with pytest.raises(ValueError, match="outside"):
        measure.gain_at_db(SWEEP[:80], g[:80], 7e3)
    with pytest.raises(ValueError):
        measure.gain_at_db(SWEEP, g, "7k")
    with pytest.raises(ValueError):
        measure.gain_at_db(SWEEP[::-1], g, 7e3)
    with pytest.raises(ValueError):
        measure.gain_at_db(SWEEP, np.where(SWEEP > 2e3, np.nan, g), 7e3)


# settling after edges

SETTLE_TONE_HZ = 1e3
SETTLE_TOLERANCE = 5e-3


def settling_record(edges, kicks, taus, steps, stop, ripple=1e-3, seed=5):
    """0.45 V with a 1 kHz ripple; each edge steps the level and adds a kick that decays with its own tau."""
    rng = np.random.default_rng(seed)
    t = np.unique(np.concatenate([[0.0, stop], edges, rng.uniform(0.0, stop, 40000)]))
    v = 0.45 + ripple * np.sin(2 * math.pi * SETTLE_TONE_HZ * t)
    for edge, kick, tau, step in zip(edges, kicks, taus, steps):
        after = t > edge
        v[after] += step + kick * np.exp(-(t[after] - edge) / tau)
    return t, v


def crossing(edge, kick, tau, ripple=1e-3):
    """Time after an edge at which the kick and the ripple leave the 5 mV band for the last time."""
    def excess(x):
        return abs(kick * math.exp(-x / tau) + ripple * math.sin(2 * math.pi * SETTLE_TONE_HZ * (edge + x))) \
            - SETTLE_TOLERANCE

    return brentq(excess, tau * math.log(abs(kick) / (SETTLE_TOLERANCE + 2 * ripple)),
                  tau * math.log(abs(kick) / (SETTLE_TOLERANCE - 2 * ripple)), xtol=1e-12)


def test_settling_of_known_exponential():
    edges, kicks, taus, steps = [2e-3], [0.04], [20e-6], [0.01]
    t, v = settling_record(edges, kicks, taus, steps, 4e-3)
    ((recovery, step),) = measure.settling(t, v, edges, SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)
    assert crossing(2e-3, 0.04, 20e-6) == pytest.approx(20e-6 * math.log(8.0), rel=0.05)
    assert recovery == pytest.approx(crossing(2e-3, 0.04, 20e-6), rel=2e-3)
    assert step == pytest.approx(0.01, abs=1e-6)


def test_settling_step_keeps_its_sign():
    edges = [2e-3]
    t, v = settling_record(edges, [0.03], [10e-6], [-0.02], 4e-3)
    ((recovery, step),) = measure.settling(t, v, edges, SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)
    assert step == pytest.approx(-0.02, abs=1e-6)
    assert recovery == pytest.approx(crossing(2e-3, 0.03, 10e-6), rel=2e-3)


def test_settling_inside_the_band_is_zero():
    edges = [2e-3]
    t, v = settling_record(edges, [0.002], [10e-6], [0.003], 4e-3)
    ((recovery, step),) = measure.settling(t, v, edges, SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)
    assert recovery == 0.0
    assert step == pytest.approx(0.003, abs=1e-6)


@pytest.mark.parametrize("taus", [(10e-6, 40e-6, 20e-6), (40e-6, 20e-6, 10e-6)])
def test_settling_keeps_each_edge_apart(taus):
    edges, kicks = [2e-3, 4e-3, 6e-3], [0.05, -0.08, 0.03]
    t, v = settling_record(edges, kicks, taus, [0.01, -0.02, 0.005], 8e-3)
    found = measure.settling(t, v, edges, SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)
    expected = [crossing(edge, kick, tau) for edge, kick, tau in zip(edges, kicks, taus)]
    assert [recovery for recovery, _ in found] == pytest.approx(expected, rel=2e-3)
    assert [step for _, step in found] == pytest.approx([0.01, -0.02, 0.005], abs=1e-6)


def test_settling_that_never_ends_fails():
    edges = [2e-3]
    t, v = settling_record(edges, [0.04], [20e-6], [0.01], 4e-3)
    ringing = v + 0.01 * np.cos(2 * math.pi * 3e3 * t) * (t > 2e-3)
    with pytest.raises(ValueError, match="never within"):
        measure.settling(t, ringing, edges, SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)
    drifting = v + 0.04 * (t - 2e-3) / 2e-3 * (t > 2e-3)
    with pytest.raises(ValueError, match="never within"):
        measure.settling(t, drifting, edges, SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)
    t, slow = settling_record(edges, [0.6], [0.25e-3], [0.01], 4e-3)
    with pytest.raises(ValueError, match="inside the"):
        measure.settling(t, slow, edges, SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)


def test_settling_needs_a_settled_start():
    t, v = settling_record([2e-3], [0.04], [20e-6], [0.01], 4e-3)
    drifting = v + 0.02 * (t / 2e-3) * (t < 2e-3)
    with pytest.raises(ValueError, match="after 0 s"):
        measure.settling(t, drifting, [2e-3], SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)


def test_settling_rejects_bad_input():
    t, v = settling_record([2e-3, 4e-3], [0.04, 0.04], [20e-6, 20e-6], [0.01, 0.01], 6e-3)
    arguments = (SETTLE_TONE_HZ, 1, SETTLE_TOLERANCE)
    with pytest.raises(ValueError):
        measure.settling([], [], [2e-3], *arguments)
    with pytest.raises(ValueError):
        measure.settling(t, v[:-1], [2e-3], *arguments)
    with pytest.raises(ValueError, match="strictly increasing"):
        measure.settling(t[::-1], v, [2e-3], *arguments)
    with pytest.raises(ValueError, match="non-finite"):
        measure.settling(t, np.where(t > 3e-3, np.nan, v), [2e-3], *arguments)
    with pytest.raises(ValueError, match="edge times"):
        measure.settling(t, v, [], *arguments)
    with pytest.raises(ValueError, match="not numeric"):
        measure.settling(t, v, ["2 ms"], *arguments)
    with pytest.raises(ValueError, match="window"):
        measure.settling(t, v, [4e-3, 2e-3], *arguments)
    with pytest.raises(ValueError, match="window"):
        measure.settling(t, v, [2e-3, 2.5e-3], *arguments)
    with pytest.raises(ValueError, match="window"):
        measure.settling(t, v, [2e-3, 7e-3], *arguments)
    with pytest.raises(ValueError, match="periods"):
        measure.settling(t, v, [2e-3], SETTLE_TONE_HZ, 1.5, SETTLE_TOLERANCE)
    with pytest.raises(ValueError, match="positive"):
        measure.settling(t, v, [2e-3], SETTLE_TONE_HZ, 1, 0.0)
    with pytest.raises(ValueError, match="not numeric"):
        measure.settling(t, v, [2e-3], "1 kHz", 1, SETTLE_TOLERANCE)
