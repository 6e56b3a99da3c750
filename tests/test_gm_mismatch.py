import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import gm_mismatch  # noqa: E402

SETS = 4
KEYS = [f"{instance}_{copy}" for copy in range(SETS) for instance, *_ in blocks.INSTANCES]


def band_table(main, section_a, section_b):
    """Gm of every copy at band codes 0, 1 and 3 from per-copy main, section A and section B values."""
    return {0: dict(zip(KEYS, main)),
            1: dict(zip(KEYS, main + section_a)),
            3: dict(zip(KEYS, main + section_a + section_b))}


def spread(values):
    return np.std(values, ddof=1) / np.mean(values) * 100


# quadrature drive

def test_quadrature_run_splits_gm_and_output_conductance():
    omega = 2 * math.pi * gm_mismatch.DRIVE_HZ
    run, expected = {}, {}
    for index, key in enumerate(KEYS):
        gm, g_out, c_out = 1e-6 * (1 + 0.01 * index), 7e-9 * (1 + 0.02 * index), 1e-12
        # input at 0 degrees, output pair at 90 degrees: gm - j (g_out + j omega c_out)
        run[f"i(vo_{key})"] = np.array([gm + omega * c_out - 1j * g_out])
        expected[key] = (gm, g_out)
    entry = gm_mismatch.quadrature_figures(KEYS, run)
    for key, (gm, g_out) in expected.items():
        assert entry[key]["gm"] == pytest.approx(gm, rel=1e-5)
        assert entry[key]["g_out"] == pytest.approx(g_out, rel=1e-9)


def test_quadrature_steps_drive_every_copy_in_quadrature():
    steps = gm_mismatch.quadrature_steps(["gm_in_0"])
    assert steps == ["alter vip_gm_in_0 acmag=0.5", "alter vin_gm_in_0 acmag=-0.5",
                     "alter vo_gm_in_0 acmag=1", "alter vo_gm_in_0 acphase=90"]


@pytest.mark.parametrize("damage", ["missing", "real", "two_points"])
def test_quadrature_run_refuses_garbled_input(damage):
    run = {f"i(vo_{key})": np.array([1e-6 - 7e-9j]) for key in KEYS}
    if damage == "missing":
        del run[f"i(vo_{KEYS[5]})"]
    if damage == "real":
        run[f"i(vo_{KEYS[5]})"] = np.array([1e-6])
    if damage == "two_points":
        run[f"i(vo_{KEYS[5]})"] = np.array([1e-6 - 7e-9j, 1e-6 - 7e-9j])
    with pytest.raises(RuntimeError, match=KEYS[5]):
        gm_mismatch.quadrature_figures(KEYS, run)


# band figures

def test_sections_over_main_known_answer():
    count = len(KEYS)
    main = 1e-6 * (1 + 0.05 * np.sin(np.arange(count)))
    ratio_a = 1 + 0.01 * np.where(np.arange(count) % 2, 1.0, -1.0)
    ratio_b = 2 * (1 + 0.003 * np.cos(np.arange(count)))
    figures = gm_mismatch.band_figures(band_table(main, ratio_a * main, ratio_b * main), SETS)
    assert figures["section_a_sigma_pct"] == pytest.approx(spread(ratio_a), rel=1e-9)
    assert figures["section_b_sigma_pct"] == pytest.approx(spread(ratio_b), rel=1e-9)
    assert figures["section_a_sigma_pct"] == pytest.approx(1.0, rel=0.05)
    assert figures["section_a_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert figures["section_b_ratio"] == pytest.approx(2.0, rel=1e-3)


def test_main_mismatch_alone_leaves_the_sections_matched():
    # main and sections share one error, as from a common bias leg
    main = 1e-6 * (1 + 0.02 * np.cos(np.arange(len(KEYS))))
    figures = gm_mismatch.band_figures(band_table(main, main, 2 * main), SETS)
    assert figures["section_a_sigma_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["section_b_sigma_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sign, worst", [(1, 0), (-1, 0), (1, SETS - 1), (-1, SETS - 1)])
def test_ab_at_band_three_in_both_orders(sign, worst):
    # at band code 3 the a cores sit 1% above the b cores, 3% in one pair, and the other way round
    def gm_of(key):
        copy = int(key.rsplit("_", 1)[1])
        offset = 0.03 if "_fwd_" in key and copy == worst else 0.01
        if key.startswith("gyr_a"):
            return 1.5e-6 * (1 + sign * offset / 2)
        if key.startswith("gyr_b"):
            return 1.5e-6 * (1 - sign * offset / 2)
        return 1e-6

    main = np.full(len(KEYS), 1e-6)
    table = band_table(main, main, 2 * main)
    table[3] = {key: 4 * gm_of(key) for key in KEYS}
    figures = gm_mismatch.band_figures(table, SETS)
    differences = [sign * (3.0 if pair == "fwd" and copy == worst else 1.0)
                   for copy in range(SETS) for pair in ("back", "fwd")]
    assert figures["gm_ab_sigma_band3_pct"] == pytest.approx(np.std(differences, ddof=1), rel=1e-3)
    assert figures["gm_ab_worst_band3_pct"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing_copy", "missing_band", "nan", "negative", "section_off"])
def test_band_figures_refuse_missing_or_bad_copies(damage):
    main = np.full(len(KEYS), 1e-6)
    table = band_table(main, main, 2 * main)
    if damage == "missing_copy":
        del table[1][KEYS[3]]
    if damage == "missing_band":
        del table[3]
    if damage == "nan":
        table[0][KEYS[3]] = math.nan
    if damage == "negative":
        table[3][KEYS[3]] = -4e-6
    if damage == "section_off":
        table[1][KEYS[3]] = table[0][KEYS[3]]
    with pytest.raises(RuntimeError):
        gm_mismatch.band_figures(table, SETS)


# decks of the band codes

def test_band_decks_differ_only_in_the_band_parameter():
    # every copy keeps its mismatch draw across the decks only while the netlists match line for line
    decks = {band: blocks.block_netlist(2, band=band) for band in gm_mismatch.BANDS}
    keys = {tuple(keys) for _, keys in decks.values()}
    assert len(keys) == 1
    lines = [deck for deck, _ in decks.values()]
    assert len({len(deck) for deck in lines}) == 1
    differing = [set(row) for row in zip(*lines) if len(set(row)) > 1]
    assert differing == [{f".param ain=1 aout=0 code=16 band={band}" for band in gm_mismatch.BANDS}]
