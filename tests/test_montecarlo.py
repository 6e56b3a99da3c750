import copy
import math

import numpy as np
import pytest

from model import ladder, montecarlo, trim

STEP = 1.02
MID_CODE = 16
SIGMAS = {
    "gm_sigma_unit_pct": 1.2,
    "gm_sigma_gyrator_pct": 1.0,
    "gm_sigma_input_pct": 1.5,
    "gout_sigma_unit_pct": 4.0,
    "gout_sigma_gyrator_pct": 6.0,
    "gout_sigma_input_pct": 8.0,
    "gm_ab_sigma_pct": 0.8,
}
ZERO = {name: 0.0 for name in montecarlo.SIGMA_NAMES}


def synthetic_table(stretch=1.0):
    """Ideal ladder, trimmed gms 2 % apart per code with code 16 ideal, small constant g_out."""
    ideal = ladder.ideal_elements()
    law = STEP ** (np.arange(trim.CODES) - MID_CODE)
    gm = {name: ideal[name] * (law if name in trim.TRIMMED else np.ones(trim.CODES))
          for name in ladder.TRANSCONDUCTANCES}
    return {
        "corner": "tt",
        "codes": trim.CODES,
        "gm": {name: values.tolist() for name, values in gm.items()},
        "g_out": {name: [0.002 * ideal[name]] * trim.CODES for name in ladder.TRANSCONDUCTANCES},
        "capacitances": {name: [stretch * ideal[name]] * trim.CODES for name in ladder.CAPACITANCES},
    }


def sample_at(table, sigmas, seed, index):
    gm, gout = montecarlo.draw_scales(sigmas, index + 1, seed)
    return montecarlo.scaled_table(montecarlo.check_table(table),
                                   {name: values[index] for name, values in gm.items()},
                                   {name: values[index] for name, values in gout.items()})


# trim of a sample

def test_without_mismatch_every_sample_matches_the_search():
    table = montecarlo.check_table(synthetic_table())
    fixed = montecarlo.elements_at(table, 0)
    fixed = {name: fixed[name] for name in ("G_in",) + ladder.OUTPUT_CONDUCTANCES + ladder.CAPACITANCES}
    expected = trim.search({name: table["gm"][name] for name in trim.TRIMMED}, fixed)

    samples = montecarlo.run_corner(table, ZERO, 3, seed=1)
    assert expected.code == MID_CODE
    for sample in samples:
        assert sample.code == expected.code
        assert sample.edge_khz == pytest.approx(expected.edge_khz, rel=1e-9)
    summary = montecarlo.summarize(samples)
    assert summary["yield_pct"] == 100.0
    assert summary["trim_failures"] == 0


def all_edges_khz(table):
    """Model -1 dB edge at every code, the full search that the bisection replaces."""
    return np.array([trim.model_edge_khz(montecarlo.elements_at(table, code)) for code in range(trim.CODES)])


def test_bisection_keeps_the_code_of_the_full_search():
    sigmas = {**SIGMAS, "gm_sigma_gyrator_pct": 3.0, "gm_ab_sigma_pct": 2.0, "gout_sigma_gyrator_pct": 20.0}
    codes = set()
    for index in range(4):
        table = sample_at(synthetic_table(), sigmas, 9, index)
        edges = all_edges_khz(table)
        plain = int(np.argmin(np.abs(edges - trim.TARGET_KHZ)))
        code, _, edge = montecarlo.trim_sample(table)
        assert code == plain
        assert edge == pytest.approx(edges[plain], rel=1e-12)
        codes.add(code)
    assert len(codes) > 1


def test_shared_error_is_trimmed_away():
    sigmas = {**ZERO, "gm_sigma_unit_pct": 3.0, "gm_sigma_gyrator_pct": 3.0, "gm_sigma_input_pct": 3.0}
    table = synthetic_table()
    half_step = 0.5 * np.max(np.diff(all_edges_khz(montecarlo.check_table(table))))

    trimmed = [sample.edge_khz for sample in montecarlo.run_corner(table, sigmas, 40, seed=2)]
    untrimmed = [trim.model_edge_khz(montecarlo.elements_at(sample_at(table, sigmas, 2, index), MID_CODE))
                 for index in range(40)]
    assert np.max(np.abs(np.array(trimmed) - trim.TARGET_KHZ)) <= half_step
    assert np.max(np.abs(np.array(untrimmed) - trim.TARGET_KHZ)) > 2.0 * half_step


@pytest.mark.parametrize("stretch, code", [(1.5, trim.CODES - 1), (1.0 / 1.5, 0)])
def test_trim_out_of_range_counts_as_failure(stretch, code):
    samples = montecarlo.run_corner(synthetic_table(stretch), ZERO, 2, seed=1)
    assert [sample.code for sample in samples] == [code, code]
    summary = montecarlo.summarize(samples)
    assert summary["trim_failures"] == 2
    assert summary["yield_pct"] == 0.0


# the draw

@pytest.mark.parametrize("name, figure", [
    ("gm_ab_sigma_pct", lambda gm, gout: np.std(gm["g_a1"] - gm["g_b1"])),
    ("gm_sigma_gyrator_pct", lambda gm, gout: np.std(gm["g_b2"])),
    ("gm_sigma_unit_pct", lambda gm, gout: np.std(gm["G_load"])),
    ("gm_sigma_input_pct", lambda gm, gout: np.std(gm["G_in"])),
    ("gout_sigma_unit_pct", lambda gm, gout: np.std(gout["G_src"])),
    ("gout_sigma_gyrator_pct", lambda gm, gout: np.std(gout["g_a2"])),
    ("gout_sigma_input_pct", lambda gm, gout: np.std(gout["G_in"])),
])
def test_drawn_errors_have_the_given_sigma(name, figure):
    single = figure(*montecarlo.draw_scales(SIGMAS, 20000, seed=4))
    doubled = figure(*montecarlo.draw_scales({**SIGMAS, name: 2.0 * SIGMAS[name]}, 20000, seed=4))
    assert single == pytest.approx(SIGMAS[name] / 100.0, rel=0.05)
    assert doubled / single == pytest.approx(2.0, rel=0.05)


def test_shared_error_is_common_to_every_kind():
    gm, _ = montecarlo.draw_scales(SIGMAS, 20000, seed=4)
    shared = (SIGMAS["gm_sigma_gyrator_pct"] ** 2 - SIGMAS["gm_ab_sigma_pct"] ** 2 / 2.0) / 1e4
    assert np.cov(gm["G_src"], gm["g_a1"])[0, 1] == pytest.approx(shared, rel=0.05)
    assert np.cov(gm["G_in"], gm["g_b2"])[0, 1] == pytest.approx(shared, rel=0.05)


def test_seed_fixes_the_result():
    table = synthetic_table()
    first = montecarlo.run_corner(table, SIGMAS, 4, seed=5)
    assert montecarlo.run_corner(table, SIGMAS, 4, seed=5) == first
    assert montecarlo.run_corner(table, SIGMAS, 4, seed=6) != first


# bad input

def drop(group, name):
    return lambda table: table[group].pop(name)


def set_code(group, name, code, value):
    return lambda table: table[group][name].__setitem__(code, value)


@pytest.mark.parametrize("change, message", [
    (drop("gm", "g_b2"), r"gm: missing \['g_b2'\]"),
    (drop("g_out", "G_in"), r"g_out: missing \['G_in'\]"),
    (drop("capacitances", "C2"), r"capacitances: missing \['C2'\]"),
    (lambda table: table["gm"]["g_a1"].pop(), "31 codes given"),
    (lambda table: table["capacitances"]["C_mid"].pop(7), "31 codes given"),
    (set_code("capacitances", "C_out", 5, math.nan), r"C_out: non-finite .* codes \[5\]"),
    (set_code("g_out", "g_a2", 3, math.inf), r"g_a2: non-finite .* codes \[3\]"),
    (set_code("g_out", "G_load", 0, -1e-9), r"G_load: non-finite .* codes \[0\]"),
    (set_code("gm", "G_in", 9, math.nan), r"G_in: non-finite .* codes \[9\]"),
    (lambda table: table.update(codes=31), "codes is 31"),
])
def test_bad_table_fails(change, message):
    table = copy.deepcopy(synthetic_table())
    change(table)
    with pytest.raises(ValueError, match=message):
        montecarlo.run_corner(table, SIGMAS, 1, seed=1)


@pytest.mark.parametrize("sigmas, message", [
    ({**SIGMAS, "gm_ab_sigma_pct": -0.1}, "gm_ab_sigma_pct must be finite and not negative"),
    ({**SIGMAS, "gout_sigma_unit_pct": math.nan}, "gout_sigma_unit_pct must be finite"),
    ({name: value for name, value in SIGMAS.items() if name != "gm_sigma_input_pct"},
     r"missing \['gm_sigma_input_pct'\]"),
])
def test_bad_sigmas_fail(sigmas, message):
    with pytest.raises(ValueError, match=message):
        montecarlo.run_corner(synthetic_table(), sigmas, 1, seed=1)


def test_sigma_log():
    lines = [f"{name} = {value}" for name, value in SIGMAS.items()]
    assert montecarlo.read_sigmas("\n".join(["* mismatch", *lines, ""])) == SIGMAS
    with pytest.raises(ValueError, match="gm_sigma_unit_pct 0 times"):
        montecarlo.read_sigmas("\n".join(lines[1:]))
    with pytest.raises(ValueError, match="gout_sigma_input_pct must be finite and not negative"):
        montecarlo.read_sigmas("\n".join(lines).replace("gout_sigma_input_pct = 8.0", "gout_sigma_input_pct = -8.0"))


# pass flag and summary

NOMINAL = {"code": 16, "edge_khz": 7.3, "ripple_db": 0.7, "atten_db": 21.0, "mask_margin_db": 0.3}


@pytest.mark.parametrize("change, passed", [
    ({}, True),
    ({"edge_khz": 7.079}, False),
    ({"edge_khz": 7.083}, True),
    ({"edge_khz": 7.517}, True),
    ({"edge_khz": 7.521}, False),
    ({"ripple_db": 1.01}, False),
    ({"atten_db": 19.9}, False),
    ({"code": 0}, False),
    ({"code": trim.CODES - 1}, False),
    ({"code": 1}, True),
])
def test_pass_flag(change, passed):
    assert montecarlo.Sample(**{**NOMINAL, **change}).passed is passed


@pytest.mark.parametrize("order", [1, -1])
def test_summary_finds_the_worst_in_either_order(order):
    samples = [
        montecarlo.Sample(15, 7.20, 0.95, 20.05, 0.05),
        montecarlo.Sample(16, 7.30, 0.70, 21.0, 0.30),
        montecarlo.Sample(16, 7.35, 0.70, 21.0, 0.30),
        montecarlo.Sample(18, 7.55, 0.60, 22.0, 0.40),
    ][::order]
    summary = montecarlo.summarize(samples)
    assert summary["edge_min_khz"] == 7.20
    assert summary["edge_max_khz"] == 7.55
    assert summary["margin_min_db"] == 0.05
    assert summary["margin_mean_db"] == pytest.approx(0.2625)
    assert (summary["code_min"], summary["code_max"], summary["code_mode"]) == (15, 18, 16)
    assert summary["edge_mean_khz"] == pytest.approx(7.35)
    assert summary["edge_sigma_khz"] == pytest.approx(np.std([7.20, 7.30, 7.35, 7.55], ddof=1))
    assert summary["yield_pct"] == 75.0
    assert summary["trim_failures"] == 0
