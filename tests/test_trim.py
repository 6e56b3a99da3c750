import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import ladder, trim

# gm from 0.75 to 1.30 of nominal in equal ratios
LOW, HIGH = 0.75, 1.30
STEP = (HIGH / LOW) ** (1.0 / (trim.CODES - 1))
FIXED = ("G_in",) + ladder.OUTPUT_CONDUCTANCES + ladder.CAPACITANCES


def ideal_edge_khz():
    """-1 dB edge of the ideal ladder by root finding, since an odd-order elliptic peaks at DC."""
    ideal = ladder.ideal_elements()
    level = abs(ladder.response(ideal, [1e-3])[0]) * 10.0 ** (-1.0 / 20.0)
    return brentq(lambda f: abs(ladder.response(ideal, [f])[0]) - level, 7.22e3, 10e3, xtol=1e-6) / 1e3


def scaled_ladder(answer, offset=0.0):
    """Ideal ladder with gm scaled geometrically over the codes and every capacitance stretched.

    All trimmed gms move together and go is zero, so the response only shifts in
    frequency and the model edge at each code is 7.3 kHz * STEP ** (code - answer + offset).
    """
    ideal = ladder.ideal_elements()
    scale = LOW * STEP ** np.arange(trim.CODES)
    table = {"G": ideal["G_src"] * scale, "g": ideal["g_a1"] * scale}
    stretch = ideal_edge_khz() * LOW * STEP**answer / (trim.TARGET_KHZ * STEP**offset)
    fixed = {name: ideal[name] * (stretch if name in ladder.CAPACITANCES else 1.0) for name in FIXED}
    return table, fixed


def test_ideal_edge():
    assert ideal_edge_khz() == pytest.approx(7.342, abs=0.001)
    assert trim.model_edge_khz(ladder.ideal_elements()) == pytest.approx(ideal_edge_khz(), rel=1e-4)


# code choice

@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_search_picks_nearest_code(offset):
    table, fixed = scaled_ladder(21, offset)
    result = trim.search(table, fixed)
    expected = trim.TARGET_KHZ * STEP ** (np.arange(trim.CODES) - 21 + offset)

    assert result.code == 21
    np.testing.assert_allclose(result.edges_khz, expected, rtol=1e-4)
    assert result.edge_khz == pytest.approx(trim.TARGET_KHZ * STEP**offset, rel=1e-4)


def test_search_takes_per_element_tables():
    table, fixed = scaled_ladder(12, 0.4)
    split = {name: table["G"] for name in trim.GROUPS["G"]}
    split.update({name: table["g"] for name in trim.GROUPS["g"]})
    grouped, separate = trim.search(table, fixed), trim.search(split, fixed)
    assert grouped.code == separate.code == 12
    np.testing.assert_array_equal(grouped.edges_khz, separate.edges_khz)


@pytest.mark.parametrize("answer", [1, trim.CODES - 2])
def test_search_accepts_codes_next_to_the_ends(answer):
    assert trim.search(*scaled_ladder(answer)).code == answer


@pytest.mark.parametrize("answer", [0, trim.CODES - 1, -6.0, trim.CODES + 6.0])
def test_search_fails_at_the_ends(answer):
    with pytest.raises(RuntimeError, match="out of range"):
        trim.search(*scaled_ladder(answer))


# bad tables

def with_code(values, code, value):
    values = list(values)
    values[code] = value
    return values


@pytest.mark.parametrize("change, message", [
    (lambda g: {code: value for code, value in enumerate(g) if code != 17}, r"missing codes \[17\]"),
    (lambda g: list(g)[:-1], "31 codes given"),
    (lambda g: {**dict(enumerate(g)), 32: g[-1] * STEP}, r"unknown codes \[32\]"),
    (lambda g: with_code(g, 9, math.nan), r"non-finite or non-positive value at codes \[9\]"),
    (lambda g: with_code(g, 30, math.inf), r"non-finite or non-positive value at codes \[30\]"),
    (lambda g: with_code(g, 0, 0.0), r"non-finite or non-positive value at codes \[0\]"),
    (lambda g: with_code(g, 0, -g[0]), r"non-finite or non-positive value at codes \[0\]"),
    (lambda g: with_code(g, 13, g[11]), r"not monotonic, no increase at codes \[13\]"),
    (lambda g: with_code(g, 5, g[4]), r"not monotonic, no increase at codes \[5\]"),
    (lambda g: list(g)[::-1], "not monotonic"),
    (lambda g: with_code(g, 4, "1.5u"), "non-numeric"),
])
@pytest.mark.parametrize("group", ["G", "g"])
def test_bad_table_fails(group, change, message):
    table, fixed = scaled_ladder(16)
    table[group] = change(table[group])
    with pytest.raises(ValueError, match=message):
        trim.search(table, fixed)


def test_incomplete_or_clashing_sets_fail():
    table, fixed = scaled_ladder(16)
    with pytest.raises(ValueError, match="no values for"):
        trim.search({"G": table["G"]}, fixed)
    with pytest.raises(ValueError, match="not a trimmed transconductance"):
        trim.search({**table, "G_in": table["G"]}, fixed)
    with pytest.raises(ValueError, match="given twice"):
        trim.search({**table, "g_b1": table["g"]}, fixed)
    with pytest.raises(ValueError, match="must come from the table"):
        trim.search(table, {**fixed, "g_a2": 1.5e-6})
    with pytest.raises(ValueError, match="missing"):
        trim.search(table, {name: value for name, value in fixed.items() if name != "C_mid"})


# bisection over a law that rises with the code

def geometric_edges(answer, offset):
    """Model edge of every code when code answer lies offset steps above the target."""
    return {code: trim.TARGET_KHZ * STEP ** (code - answer + offset) for code in range(trim.CODES)}


def counted(edges, calls):
    def edges_at(codes):
        calls.append(list(codes))
        return {code: edges[code] for code in codes}
    return edges_at


@pytest.mark.parametrize("answer, offset", [(21, 0.3), (21, -0.3), (5, 0.45), (26, -0.45), (16, 0.0)])
def test_bisect_finds_the_nearest_code(answer, offset):
    calls = []
    result = trim.bisect(counted(geometric_edges(answer, offset), calls))
    assert result.code == answer
    assert result.edge_khz == pytest.approx(trim.TARGET_KHZ * STEP**offset, rel=1e-9)
    assert calls[0] == list(trim.FIRST_CODES)
    assert all(len(call) == 1 for call in calls[1:])
    assert len(result.edges_khz) <= trim.MOST_VISITS


def test_bisect_agrees_with_the_full_search():
    table, fixed = scaled_ladder(9, 0.2)
    full = trim.search(table, fixed)
    expanded = trim.expand_table(table)
    result = trim.bisect(lambda codes: {code: trim.model_edge_khz(trim.elements_at(expanded, fixed, code))
                                        for code in codes})
    assert result.code == full.code == 9
    for code, edge in result.edges_khz.items():
        assert edge == pytest.approx(full.edges_khz[code], rel=1e-12)


@pytest.mark.parametrize("answer", [0, 31, -3, 40])
def test_bisect_fails_at_or_beyond_the_ends(answer):
    with pytest.raises(RuntimeError, match="out of range"):
        trim.bisect(counted(geometric_edges(answer, 0.1), []))


def test_bisect_fails_on_a_falling_law():
    edges = geometric_edges(20, 0.0)
    edges[24] = edges[16] * 0.99
    with pytest.raises(ValueError, match="does not rise"):
        trim.bisect(counted(edges, []))


@pytest.mark.parametrize("bad", [None, float("nan"), -7.3, "7.3 kHz"])
def test_bisect_fails_on_a_missing_or_garbled_edge(bad):
    edges = geometric_edges(20, 0.0)

    def edges_at(codes):
        found = {code: edges[code] for code in codes}
        if 31 in found:
            if bad is None:
                del found[31]
            else:
                found[31] = bad
        return found

    with pytest.raises(ValueError, match="bisect"):
        trim.bisect(edges_at)


@pytest.mark.parametrize("answer, expected", [(-3, 0), (0, 0), (31, 31), (40, 31), (12, 12)])
def test_nearest_code_keeps_the_end_codes(answer, expected):
    calls = []
    code, edges = trim.nearest_code(counted(geometric_edges(answer, 0.1), calls), first_codes=(0, 31))
    assert code == expected
    assert calls[0] == [0, 31]
    assert len(edges) <= 2 + trim.HALVINGS


def test_nearest_code_needs_both_ends_first():
    with pytest.raises(ValueError, match="codes 0 and 31"):
        trim.nearest_code(counted(geometric_edges(12, 0.0), []), first_codes=(0, 16))
