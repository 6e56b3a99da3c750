import math

import numpy as np
import pytest
from scipy import signal

from model import ladder, measure

SWEEP = np.logspace(0.0, 5.0, 20001)


def gain_db(elements, f=SWEEP):
    return 20.0 * np.log10(np.abs(ladder.response(elements, f)))


def test_elliptic_prototype():
    assert ladder.stopband_attenuation_db() == pytest.approx(23.0, abs=0.01)
    zeros, poles, _ = signal.ellipap(3, 0.7, ladder.stopband_attenuation_db())
    assert np.max(np.abs(zeros.imag)) == pytest.approx(1.6509, abs=1e-4)

    # the stopband edge must sit at 1.48, where the gain first reaches -rs
    _, h = signal.freqs_zpk(*ladder.elliptic_prototype(), [1.47, 1.48, 1.49])
    loss = -20.0 * np.log10(np.abs(h))
    assert loss[0] < ladder.stopband_attenuation_db() < loss[2]
    assert loss[1] == pytest.approx(ladder.stopband_attenuation_db(), abs=1e-3)


def test_prototype_elements():
    proto = ladder.prototype_elements()
    assert proto["C1"] == pytest.approx(1.46298, abs=1e-4)
    assert proto["L2"] == pytest.approx(0.75851, abs=1e-4)
    assert proto["C2"] == pytest.approx(0.48371, abs=1e-4)


def test_ladder_matches_half_the_elliptic_response():
    proto = ladder.prototype_elements()
    num, den = ladder.ladder_polynomials(proto["C1"], proto["L2"], proto["C2"])
    w = np.linspace(0.01, 5.0, 500)
    _, h_ladder = signal.freqs(num, den, w)
    _, h_ellip = signal.freqs_zpk(*ladder.elliptic_prototype(), w)
    assert np.max(np.abs(h_ladder - 0.5 * h_ellip)) < 1e-9


def test_ideal_capacitances():
    e = ladder.ideal_elements()
    assert e["C_in"] == pytest.approx(32.25e-12, rel=1e-3)
    assert e["C_mid"] == pytest.approx(37.62e-12, rel=1e-3)
    assert e["C2"] == pytest.approx(10.66e-12, rel=1e-3)


def test_ideal_response_figures():
    g = gain_db(ladder.ideal_elements())
    assert measure.edge_hz(SWEEP, g) == pytest.approx(7342.0, abs=1.0)
    assert measure.ripple_db(SWEEP, g) == pytest.approx(0.70, abs=0.005)
    assert 10.0 ** (measure.passband_max_db(SWEEP, g) / 20.0) == pytest.approx(0.35, rel=1e-6)

    # point attenuation at 11 kHz, and the stopband lobe near 19 kHz over the whole range
    g11 = gain_db(ladder.ideal_elements(), [11e3])[0]
    assert measure.passband_max_db(SWEEP, g) - g11 == pytest.approx(26.5, abs=0.05)
    assert measure.atten_db(SWEEP, g) == pytest.approx(23.0, abs=0.01)


def test_dc_gain_is_input_over_twice_termination():
    e = ladder.ideal_elements()
    e["G_in"] = 0.5e-6
    e["G_src"] = e["G_load"] = 1.25e-6
    assert abs(ladder.response(e, [1e-3])[0]) == pytest.approx(0.2, rel=1e-6)


def test_state_space_agrees_with_response():
    e = ladder.measured_elements({**ladder.ideal_elements(), "go_in": 1e-8, "go_mid": 2e-8,
                                  "go_out": 3e-8, "g_a1": 1.52e-6, "g_b2": 1.47e-6})
    a, b, c, d = ladder.state_space(e)
    f = np.array([100.0, 5e3, 9e3, 30e3])
    h = [(c @ np.linalg.solve(2j * math.pi * fk * np.eye(3) - a, b) + d)[0, 0] for fk in f]
    assert np.max(np.abs(h - ladder.response(e, f))) < 1e-9


def test_output_conductance_lowers_edge_and_gain():
    edges, gains = [], []
    for ratio in (1e9, 150.0, 50.0):
        e = ladder.ideal_elements()
        e["go_in"] = (e["G_in"] + e["G_src"] + e["g_a1"]) / ratio
        e["go_mid"] = (e["g_a2"] + e["g_b2"]) / ratio
        e["go_out"] = (e["g_b1"] + e["G_load"]) / ratio
        g = gain_db(e)
        edges.append(measure.edge_hz(SWEEP, g))
        gains.append(g[0])
    assert edges[0] > edges[1] > edges[2]
    assert gains[0] > gains[1] > gains[2]
    assert edges[1] / edges[0] == pytest.approx(0.986, abs=0.002)


def test_dc_noise_transimpedance():
    e = ladder.ideal_elements()
    z = np.abs(ladder.node_transimpedance(e, [1e-3])[0])
    assert z[0] == pytest.approx(1.0 / (2.0 * e["G_src"]), rel=1e-6)
    assert z[1] == pytest.approx(1.0 / (2.0 * e["g_a1"]), rel=1e-6)
    assert z[2] == pytest.approx(1.0 / (2.0 * e["G_load"]), rel=1e-6)

    noise = ladder.output_noise(e, [1e-3], {"mid": 3e-15})
    assert noise[0] == pytest.approx(3e-15 / (2.0 * e["g_a1"]), rel=1e-6)
    with pytest.raises(ValueError):
        ladder.output_noise(e, [1e-3], {"middle": 3e-15})


def test_node_noise_currents():
    currents = ladder.node_noise_currents(ladder.ideal_elements(), noise_factor=1.0, temperature=300.0)
    four_kt = 4.0 * ladder.BOLTZMANN * 300.0
    assert currents["in"] ** 2 == pytest.approx(four_kt * 3.2e-6, rel=1e-9)
    assert currents["mid"] ** 2 == pytest.approx(four_kt * 3.0e-6, rel=1e-9)
    assert currents["out"] ** 2 == pytest.approx(four_kt * 2.5e-6, rel=1e-9)


def test_measured_elements_rejects_bad_sets():
    good = ladder.ideal_elements()
    with pytest.raises(ValueError, match="missing"):
        ladder.measured_elements({k: v for k, v in good.items() if k != "C_mid"})
    with pytest.raises(ValueError, match="unknown"):
        ladder.measured_elements({**good, "C3": 1e-12})
    with pytest.raises(ValueError, match="not finite"):
        ladder.measured_elements({**good, "g_a2": float("nan")})
    with pytest.raises(ValueError, match="positive"):
        ladder.measured_elements({**good, "C_out": 0.0})
    with pytest.raises(ValueError, match="negative"):
        ladder.measured_elements({**good, "go_mid": -1e-9})
    with pytest.raises(ValueError):
        ladder.measured_elements({**good, "G_src": "1u"})


def test_node_maps_place_every_gm_where_the_equations_do():
    base = ladder.ideal_elements()
    index = {node: position for position, node in enumerate(ladder.NODES)}
    _, conductance, drive = ladder.node_matrices(base)
    for name in ladder.TRANSCONDUCTANCES:
        _, changed, changed_drive = ladder.node_matrices({**base, name: base[name] * 2.0})
        moved = np.argwhere(changed != conductance)
        if ladder.INPUT_NODES[name] is None:
            assert moved.size == 0
            assert np.flatnonzero(changed_drive != drive).tolist() == [index[ladder.OUTPUT_NODES[name]]]
        else:
            assert moved.tolist() == [[index[ladder.OUTPUT_NODES[name]], index[ladder.INPUT_NODES[name]]]]
