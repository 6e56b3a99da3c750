import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from . import ladder, measure

CODES = 32
TARGET_KHZ = 7.3
BANDS = 4

# band code 0's ripple edge and stopband edge, in Hz
RIPPLE_HZ = 7e3
STOP_HZ = 11e3
GROUPS = {"G": ("G_src", "G_load"), "g": ("g_a1", "g_a2", "g_b1", "g_b2")}
TRIMMED = GROUPS["G"] + GROUPS["g"]

# the first point stands for DC
SWEEP_HZ = np.logspace(0.0, 5.0, 5001)


@dataclass
class TrimResult:
    code: int
    edges_khz: np.ndarray

    @property
    def edge_khz(self):
        return float(self.edges_khz[self.code])


def per_code(name, values):
    """Transconductance against code as an array of 32, checked for gaps, sign and order."""
    if isinstance(values, Mapping):
        missing = [code for code in range(CODES) if code not in values]
        extra = [code for code in values if code not in range(CODES)]
        if missing or extra:
            raise ValueError(f"trim table {name}: missing codes {missing}, unknown codes {extra}")
        values = [values[code] for code in range(CODES)]
    else:
        values = list(values)
        if len(values) != CODES:
            raise ValueError(f"trim table {name}: {len(values)} codes given, {CODES} expected")

    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"trim table {name}: non-numeric value") from None
    bad = [code for code in range(CODES) if not (np.isfinite(values[code]) and values[code] > 0.0)]
    if bad:
        raise ValueError(f"trim table {name}: non-finite or non-positive value at codes {bad}")
    falling = [code for code in range(1, CODES) if values[code] <= values[code - 1]]
    if falling:
        raise ValueError(f"trim table {name}: not monotonic, no increase at codes {falling}")
    return values


def expand_table(table):
    """Per-element tables, with "G" standing for gsrc and gload and "g" for all gyrator gms."""
    expanded = {}
    for key, values in table.items():
        names = GROUPS.get(key, (key,))
        for name in names:
            if name not in TRIMMED:
                raise ValueError(f"trim table: {name} is not a trimmed transconductance {TRIMMED}")
            if name in expanded:
                raise ValueError(f"trim table: {name} is given twice")
            expanded[name] = per_code(key, values)
    missing = [name for name in TRIMMED if name not in expanded]
    if missing:
        raise ValueError(f"trim table: no values for {missing}")
    return expanded


def elements_at(table, fixed, code):
    """Ladder element set at one code. fixed holds G_in, the go_* and the capacitances."""
    clash = [name for name in fixed if name in TRIMMED]
    if clash:
        raise ValueError(f"trimmed elements {clash} must come from the table, not the fixed set")
    values = dict(fixed)
    values.update({name: table[name][code] for name in TRIMMED})
    return ladder.measured_elements(values)


def model_gain_db(elements):
    """Model gain in dB over SWEEP_HZ."""
    return 20.0 * np.log10(np.abs(ladder.response(elements, SWEEP_HZ)))


def band_mask(band):
    """Ripple edge and stopband edge in Hz and -1 dB edge target in kHz of a band code.

    Every transconductance scales by band code + 1 while the capacitors
    stay, so the whole response moves by that factor.
    """
    if band not in range(BANDS):
        raise ValueError(f"band code {band!r} outside 0..{BANDS - 1}")
    scale = band + 1
    return RIPPLE_HZ * scale, STOP_HZ * scale, TARGET_KHZ * scale


def model_edge_khz(elements, f_hi=RIPPLE_HZ):
    return measure.edge_hz(SWEEP_HZ, model_gain_db(elements), f_hi) / 1e3


def search(table, fixed, target_khz=TARGET_KHZ, f_hi=RIPPLE_HZ):
    """Code whose model -1 dB edge lies nearest the target, with the edge at every code.

    f_hi is the band's ripple edge, up to which the passband maximum is taken.
    """
    table = expand_table(table)
    edges = np.array([model_edge_khz(elements_at(table, fixed, code), f_hi) for code in range(CODES)])
    code = int(np.argmin(np.abs(edges - target_khz)))

    if code in (0, CODES - 1):
        raise RuntimeError(
            f"trim out of range: nearest edge to {target_khz} kHz is at code {code} "
            f"({edges[code]:.3f} kHz), edges span {edges.min():.3f} to {edges.max():.3f} kHz")
    return TrimResult(code, edges)


@dataclass
class BisectResult:
    code: int
    edges_khz: dict

    @property
    def edge_khz(self):
        return self.edges_khz[self.code]


# codes characterised before bisecting: the ends of the reach and the mid code
FIRST_CODES = (0, CODES // 2, CODES - 1)
# a bisection of 32 codes needs five halvings past the first codes; more means the law is not monotonic
HALVINGS = 5
MOST_VISITS = len(FIRST_CODES) + HALVINGS


def nearest_code(edges_at, target_khz=TARGET_KHZ, first_codes=FIRST_CODES):
    """Code whose model -1 dB edge lies nearest the target, by bisection on a law that rises with the code.

    edges_at(codes) returns a mapping from each code asked for to its model
    edge in kHz, so a caller characterises a batch of codes in one run. The
    first batch is first_codes, which holds codes 0 and 31; every later call
    asks for one code. Beyond either end the end code is returned. Returns
    the code and the edge of every code visited.
    """
    if 0 not in first_codes or CODES - 1 not in first_codes:
        raise ValueError(f"bisect: the first codes {first_codes} must hold codes 0 and {CODES - 1}")
    edges = {}

    def visit(codes):
        wanted = [code for code in codes if code not in edges]
        found = edges_at(wanted)
        for code in wanted:
            try:
                edge = float(found[code])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"bisect: no model edge for code {code}") from None
            if not (math.isfinite(edge) and edge > 0.0):
                raise ValueError(f"bisect: model edge {edge!r} at code {code} is not positive")
            edges[code] = edge
        visited = sorted(edges)
        falling = [code for before, code in zip(visited, visited[1:]) if edges[code] <= edges[before]]
        if falling:
            raise ValueError(f"bisect: the model edge does not rise with the code at codes {falling}")

    visit(first_codes)
    low, high = 0, CODES - 1
    if target_khz <= edges[low]:
        return low, edges
    if target_khz >= edges[high]:
        return high, edges
    most = len(first_codes) + HALVINGS
    while high - low > 1:
        if len(edges) >= most:
            raise RuntimeError(f"bisect: no pair of codes found in {most} visits")
        middle = (low + high + 1) // 2
        if middle not in edges:
            visit([middle])
        if edges[middle] < target_khz:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda candidate: abs(edges[candidate] - target_khz)), edges


def bisect(edges_at, target_khz=TARGET_KHZ):
    """The trim search's code: nearest_code from FIRST_CODES, which fails at or beyond either end."""
    code, edges = nearest_code(edges_at, target_khz)
    if code in (0, CODES - 1):
        raise RuntimeError(f"trim out of range: nearest model edge to {target_khz} kHz is at code {code}, "
                           f"model edges {edges[0]:.3f} to {edges[CODES - 1]:.3f} kHz at codes 0 and {CODES - 1}")
    return BisectResult(code, edges)
