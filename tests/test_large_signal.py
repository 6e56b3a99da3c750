import math

import numpy as np
import pytest

from model import ladder, large_signal

PEAK = 0.1


def elements():
    return ladder.measured_elements({**ladder.ideal_elements(), "go_in": 1e-8, "go_mid": 2e-8, "go_out": 1.5e-8})


def linear_curves(e, span=1.0, points=21):
    v = np.linspace(-span, span, points)
    return {name: {"v": v, "i": e[name] * v} for name in ladder.TRANSCONDUCTANCES}


def gain(e, f):
    return abs(ladder.response(e, [f])[0])


def mid_gain(e, f):
    capacitance, conductance, drive = ladder.node_matrices(e)
    return abs(np.linalg.solve(2j * math.pi * f * capacitance + conductance, drive)[1])


def tone(e, curves, f, settling_periods=4, periods=4):
    record = large_signal.transient(e, curves, f, PEAK, settling_periods, periods)
    return record, large_signal.tone_figures(record, f, PEAK, periods)


def test_node_currents_are_node_matrices_for_linear_curves():
    e = ladder.measured_elements({"G_in": 0.7e-6, "G_src": 1.02e-6, "G_load": 0.98e-6, "g_a1": 1.53e-6,
                                  "g_a2": 1.49e-6, "g_b1": 1.46e-6, "g_b2": 1.51e-6, "go_in": 1e-8,
                                  "go_mid": 2e-8, "go_out": 3e-8, "C_in": 32e-12, "C_mid": 38e-12,
                                  "C_out": 33e-12, "C2": 11e-12})
    splines = large_signal.shaped_curves(e, linear_curves(e))
    _, conductance, drive = ladder.node_matrices(e)
    for u, v in [(0.1, [0.02, -0.03, 0.05]), (-0.2, [-0.07, 0.11, 0.01]), (0.0, [0.3, 0.2, -0.4])]:
        expected = -conductance @ np.array(v) + drive * u
        assert large_signal.node_currents(e, splines, u, v) == pytest.approx(expected, rel=1e-9, abs=1e-18)


def test_linear_curves_follow_small_signal_gain():
    e = elements()
    for f, settling_periods in [(1e3, 4), (7e3, 16)]:
        # the complex poles decay with about 110 us, so 7 kHz settles for more periods
        _, figures = tone(e, linear_curves(e), f, settling_periods)
        assert figures["gain_db"] == pytest.approx(20.0 * math.log10(gain(e, f)), abs=0.01)
        assert figures["thd_dbc"] < -100.0
        assert figures["mid_peak"] == pytest.approx(PEAK * mid_gain(e, f), rel=1e-3)


def test_cubic_input_term_gives_third_harmonic():
    e = elements()
    a = 1.25
    v = np.linspace(-0.3, 0.3, 61)
    curves = {**linear_curves(e), "G_in": {"v": v, "i": e["G_in"] * (v - a * v**3)}}
    _, figures = tone(e, curves, 1e3)

    def expected(a):
        ratio = (a * PEAK**2 / 4.0) / (1.0 - 3.0 * a * PEAK**2 / 4.0)
        return 20.0 * math.log10(ratio * gain(e, 3e3) / gain(e, 1e3))

    assert expected(a) == pytest.approx(-50.5, abs=0.1)
    assert figures["hd3_dbc"] == pytest.approx(expected(a), abs=0.1)
    assert abs(figures["hd3_dbc"] - expected(2.0 * a)) > 5.0


def test_square_input_term_gives_second_harmonic_and_no_offset():
    e = elements()
    b, offset = 0.2, 0.01
    v = np.linspace(-0.3, 0.3, 61)

    # twice the gm and an offset in the raw curve, both of which shaping removes
    curves = {**linear_curves(e), "G_in": {"v": v, "i": 2.0 * e["G_in"] * (offset + v + b * v**2)}}
    record, figures = tone(e, curves, 1e3)
    expected = 20.0 * math.log10((b * PEAK / 2.0) * gain(e, 2e3) / gain(e, 1e3))
    assert expected == pytest.approx(-40.3, abs=0.1)
    assert figures["hd2_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_db"] == pytest.approx(20.0 * math.log10(gain(e, 1e3)), abs=0.01)

    # the only DC left is the square term's b G A^2 / 2
    dc = np.mean(record["v_out"][-4 * 256 - 1:-1])
    assert dc == pytest.approx(ladder.response(e, [0.0])[0].real * b * PEAK**2 / 2.0, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda c: c.pop("g_b2"), "missing"),
    (lambda c: c.update(g_c1=c["g_a1"]), "unknown"),
    (lambda c: c.update(G_src={"v": c["G_src"]["v"][:8], "i": c["G_src"]["i"][:8]}), "at least 9"),
    (lambda c: c["g_a2"]["i"].__setitem__(5, math.nan), "non-finite"),
    (lambda c: c.update(G_load={"v": c["G_load"]["v"][::-1], "i": c["G_load"]["i"][::-1]}), "strictly increasing"),
    (lambda c: c.update(g_b1={"v": c["g_b1"]["v"], "i": -c["g_b1"]["i"]}), "slope"),
    (lambda c: c.update(G_in={"v": c["G_in"]["v"] + 2.0, "i": c["G_in"]["i"]}), "outside"),
    (lambda c: c.update(g_a1={"v": c["g_a1"]["v"]}), "numeric"),
])
def test_bad_curves_are_rejected(change, message):
    e = elements()
    curves = {name: {"v": curve["v"].copy(), "i": curve["i"].copy()} for name, curve in linear_curves(e).items()}
    change(curves)
    with pytest.raises(ValueError, match=message):
        large_signal.shaped_curves(e, curves)


def test_leaving_a_curve_stops_the_solve():
    e = elements()
    curves = {**linear_curves(e), "G_load": linear_curves(e, span=0.02)["G_load"]}
    with pytest.raises(ValueError, match=r"G_load: input v_out reached 0\.02 V .* range -0\.02 to 0\.02 V"):
        large_signal.transient(e, curves, 1e3, PEAK, 1, 1)
