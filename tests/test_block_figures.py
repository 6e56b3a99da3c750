import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
from model import ladder  # noqa: E402

F = np.logspace(0, 5, 51)
WHITE = 4e-26
FLICKER = 4e-23


def quiet_noise():
    return {name: {"white": 0.0, "flicker": 0.0} for name in ladder.TRANSCONDUCTANCES}


def test_noise_fit_recovers_white_and_flicker():
    fit = blocks.noise_fit(F, WHITE + FLICKER / F, "test")
    assert fit["white"] == pytest.approx(WHITE, rel=1e-6)
    assert fit["flicker"] == pytest.approx(FLICKER, rel=1e-6)
    assert fit["flicker"] / fit["white"] == pytest.approx(1e3, rel=1e-6)


def test_noise_fit_refuses_a_spectrum_of_another_shape():
    with pytest.raises(RuntimeError, match="does not fit"):
        blocks.noise_fit(F, WHITE + FLICKER / F**2, "test")


@pytest.mark.parametrize("psd", [np.full(len(F), np.nan), np.zeros(len(F)), WHITE * np.ones(3)])
def test_noise_fit_refuses_garbled_input(psd):
    with pytest.raises(RuntimeError, match="test"):
        blocks.noise_fit(F[:len(psd)], psd, "test")


def test_node_noise_adds_powers_at_each_node():
    noise = quiet_noise()
    noise["G_in"]["white"] = WHITE
    noise["G_src"]["white"] = 3 * WHITE
    noise["g_a2"]["flicker"] = FLICKER
    currents = ladder.measured_noise_currents(noise, F)
    assert currents["in"] == pytest.approx(np.full(len(F), 2 * math.sqrt(WHITE)))
    assert currents["mid"] == pytest.approx(np.sqrt(FLICKER / F))
    assert currents["out"] == pytest.approx(np.zeros(len(F)))


def test_node_noise_follows_each_output():
    for name, node in ladder.OUTPUT_NODES.items():
        noise = quiet_noise()
        noise[name]["white"] = WHITE
        currents = ladder.measured_noise_currents(noise, [1e3])
        assert currents[node][0] == pytest.approx(math.sqrt(WHITE))
        assert sum(currents[other][0] for other in ladder.NODES if other != node) == 0.0


def test_node_noise_refuses_bad_input():
    noise = quiet_noise()
    del noise["g_b1"]
    with pytest.raises(ValueError, match="g_b1"):
        ladder.measured_noise_currents(noise, F)
    noise = quiet_noise()
    noise["G_load"]["white"] = -WHITE
    with pytest.raises(ValueError, match="G_load"):
        ladder.measured_noise_currents(noise, F)
    with pytest.raises(ValueError, match="positive"):
        ladder.measured_noise_currents(quiet_noise(), [0.0, 1e3])


def test_source_noise_is_thermal_noise_through_the_ladder():
    elements = ladder.ideal_elements()
    density = ladder.source_noise(elements, [10.0], 10e3, 300.0)[0]
    # 12.87 nV/sqrt(Hz) of 10 kohm at 300 K, times the ladder's DC gain of 0.5 and the input ratio 0.7
    assert density == pytest.approx(math.sqrt(4 * ladder.BOLTZMANN * 300 * 10e3) * 0.35, rel=1e-3)


def mismatch_entry(sets, gm_of):
    entry = {}
    for copy in range(sets):
        for instance, *_ in blocks.INSTANCES:
            gm = gm_of(instance, copy)
            entry[f"{instance}_{copy}"] = {"gm": gm, "g_out": gm / 100, "c_out": 0.0, "c_in": 0.0}
    return entry


def test_mismatch_separates_kinds_and_pairs():
    # a cores 1% high and b cores 1% low in even sets, the other way round in odd ones
    def gm_of(instance, copy):
        sign = 1 if copy % 2 == 0 else -1
        if instance.startswith("gyr_a"):
            return 1.5e-6 * (1 + 0.01 * sign)
        if instance.startswith("gyr_b"):
            return 1.5e-6 * (1 - 0.01 * sign)
        return 1e-6 * (1 + 0.02 * sign) if instance in ("gm_src", "gm_load") else 0.7e-6

    figures = blocks.mismatch_figures(mismatch_entry(4, gm_of), 4)
    ab = [2.0, 2.0, -2.0, -2.0, 2.0, 2.0, -2.0, -2.0]
    assert figures["gm_ab_sigma_pct"] == pytest.approx(np.std(ab, ddof=1), rel=1e-3)
    assert figures["gm_ab_worst_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["gm_sigma_unit_pct"] == pytest.approx(2 * np.std([1, -1, 1, -1] * 2, ddof=1), rel=1e-3)
    assert figures["gm_sigma_input_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gm_gyrator_mean_us"] == pytest.approx(1.5)
    assert figures["copies"] == 28


def test_mismatch_refuses_missing_or_bad_copies():
    entry = mismatch_entry(3, lambda instance, copy: 1e-6)
    del entry["gyr_b_fwd_2"]
    with pytest.raises(RuntimeError, match="gyr_b_fwd_2"):
        blocks.mismatch_figures(entry, 3)
    entry = mismatch_entry(3, lambda instance, copy: -1e-6 if copy == 1 else 1e-6)
    with pytest.raises(RuntimeError, match="positive"):
        blocks.mismatch_figures(entry, 3)
