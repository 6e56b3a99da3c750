import json
import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

from . import ladder, measure, spice, trim

KINDS = {
    "G_in": "input",
    "G_src": "unit",
    "G_load": "unit",
    "g_a1": "gyrator",
    "g_a2": "gyrator",
    "g_b1": "gyrator",
    "g_b2": "gyrator",
}
OUTPUT_LOADS = {f"go_{node}": tuple(name for name, at in ladder.OUTPUT_NODES.items() if at == node)
                for node in ladder.NODES}
SIGMA_NAMES = (
    "gm_sigma_unit_pct", "gm_sigma_gyrator_pct", "gm_sigma_input_pct",
    "gout_sigma_unit_pct", "gout_sigma_gyrator_pct", "gout_sigma_input_pct",
    "gm_ab_sigma_pct",
)
EDGE_MIN_KHZ = 7.081
EDGE_MAX_KHZ = 7.519


@dataclass(frozen=True)
class Sample:
    code: int
    edge_khz: float
    ripple_db: float
    atten_db: float
    mask_margin_db: float
    band: int = 0

    @property
    def trim_failed(self):
        return self.code in (0, trim.CODES - 1)

    @property
    def passed(self):
        scale = self.band + 1
        return (not self.trim_failed
                and self.ripple_db <= measure.RIPPLE_LIMIT_DB
                and self.atten_db >= measure.ATTEN_LIMIT_DB
                and EDGE_MIN_KHZ * scale <= self.edge_khz <= EDGE_MAX_KHZ * scale)


# tables

def _per_code(group, name, values, allow_zero=False):
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"model table {group} {name}: not a list of numbers") from None
    if values.shape != (trim.CODES,):
        raise ValueError(f"model table {group} {name}: {values.size} codes given, {trim.CODES} expected")
    low = values < 0.0 if allow_zero else values <= 0.0
    bad = [code for code in range(trim.CODES) if not np.isfinite(values[code]) or low[code]]
    if bad:
        raise ValueError(f"model table {group} {name}: non-finite or out-of-range value at codes {bad}")
    return values


def check_table(table):
    """Model table of one corner as arrays over the codes, checked for names, gaps and values."""
    if not isinstance(table, Mapping):
        raise ValueError("model table: not a mapping")
    if table.get("codes") != trim.CODES:
        raise ValueError(f"model table: codes is {table.get('codes')!r}, {trim.CODES} expected")

    band = table.get("band", 0)
    trim.band_mask(band)
    checked = {"corner": table.get("corner"), "codes": trim.CODES, "band": band}
    for group, names in (("gm", ladder.TRANSCONDUCTANCES), ("g_out", ladder.TRANSCONDUCTANCES),
                         ("capacitances", ladder.CAPACITANCES)):
        given = table.get(group)
        if not isinstance(given, Mapping):
            raise ValueError(f"model table: no {group} group")
        missing = [name for name in names if name not in given]
        unknown = [name for name in given if name not in names]
        if missing or unknown:
            raise ValueError(f"model table {group}: missing {missing}, unknown {unknown}")
        checked[group] = {}
        for name in names:
            if group == "gm" and name in trim.TRIMMED:
                checked[group][name] = trim.per_code(name, given[name])
            else:
                checked[group][name] = _per_code(group, name, given[name], allow_zero=group == "g_out")
    return checked


def load_table(path):
    """Checked model table from a sign-off bench's JSON file."""
    with open(path) as handle:
        try:
            table = json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"model table {path}: not JSON ({error})") from None
    return check_table(table)


def elements_at(table, code):
    """Ladder element set at one code of a model table."""
    values = {name: table["gm"][name][code] for name in ladder.TRANSCONDUCTANCES}
    for node, names in OUTPUT_LOADS.items():
        values[node] = sum(table["g_out"][name][code] for name in names)
    values.update({name: table["capacitances"][name][code] for name in ladder.CAPACITANCES})
    return ladder.measured_elements(values)


# mismatch

def check_sigmas(sigmas):
    """Mismatch sigmas in %, every name given, finite and not negative."""
    missing = [name for name in SIGMA_NAMES if name not in sigmas]
    unknown = [name for name in sigmas if name not in SIGMA_NAMES]
    if missing or unknown:
        raise ValueError(f"mismatch sigmas: missing {missing}, unknown {unknown}")
    checked = {}
    for name in SIGMA_NAMES:
        try:
            value = float(sigmas[name])
        except (TypeError, ValueError):
            raise ValueError(f"mismatch sigma {name} is not a number: {sigmas[name]!r}") from None
        if not (math.isfinite(value) and value >= 0.0):
            raise ValueError(f"mismatch sigma {name} must be finite and not negative: {value}")
        checked[name] = value
    return checked


def read_sigmas(text):
    """Mismatch sigmas from the block bench's log."""
    values = {}
    for name in SIGMA_NAMES:
        try:
            values[name] = spice.printed_value(text, name)
        except RuntimeError as error:
            raise ValueError(str(error)) from None
    return check_sigmas(values)


def error_sigmas(sigmas):
    """Shared and own Gm error sigmas and output conductance sigmas by kind, as fractions."""
    sigmas = check_sigmas(sigmas)
    percent = {name: value / 100.0 for name, value in sigmas.items()}
    own = {"gyrator": percent["gm_ab_sigma_pct"] / math.sqrt(2.0)}
    shared = math.sqrt(max(percent["gm_sigma_gyrator_pct"] ** 2 - own["gyrator"] ** 2, 0.0))
    for kind in ("unit", "input"):
        own[kind] = math.sqrt(max(percent[f"gm_sigma_{kind}_pct"] ** 2 - shared**2, 0.0))
    output = {kind: percent[f"gout_sigma_{kind}_pct"] for kind in ("unit", "gyrator", "input")}
    return {"shared": shared, "own": own, "output": output}


def draw_scales(sigmas, samples, seed):
    """Gm and output conductance factors of every transconductor, arrays over the samples."""
    spread = error_sigmas(sigmas)
    rng = np.random.default_rng(seed)
    names = ladder.TRANSCONDUCTANCES

    # unit normals are scaled afterwards to keep the stream independent of the sigmas
    shared = rng.standard_normal(samples)
    own = rng.standard_normal((len(names), samples))
    output = rng.standard_normal((len(names), samples))

    # every code takes one factor because the trim array's unit mismatch between codes is not modelled
    gm = {name: 1.0 + spread["shared"] * shared + spread["own"][KINDS[name]] * own[index]
          for index, name in enumerate(names)}
    gout = {name: 1.0 + spread["output"][KINDS[name]] * output[index] for index, name in enumerate(names)}
    return gm, gout


def scaled_table(table, gm_scale, gout_scale):
    """Model table with every code of each transconductor's Gm and output conductance scaled."""
    # capacitances are not drawn because the block bench does not measure MIM mismatch
    return {
        "corner": table["corner"],
        "codes": table["codes"],
        "band": table["band"],
        "gm": {name: values * gm_scale[name] for name, values in table["gm"].items()},
        "g_out": {name: values * gout_scale[name] for name, values in table["g_out"].items()},
        "capacitances": dict(table["capacitances"]),
    }


# trim

def trim_sample(table, target_khz=trim.TARGET_KHZ, f_hi=trim.RIPPLE_HZ):
    """Code nearest the target by the trim search's bisection, with its gain in dB and edge.

    A sample whose target lies beyond either end keeps the end code, which
    counts as a trim failure.
    """
    gains = {}

    def edges_at(codes):
        found = {}
        for code in codes:
            gains[code] = trim.model_gain_db(elements_at(table, code))
            found[code] = measure.edge_hz(trim.SWEEP_HZ, gains[code], f_hi) / 1e3
        return found

    code, edges = trim.nearest_code(edges_at, target_khz, first_codes=(0, trim.CODES - 1))
    return code, gains[code], edges[code]


def measure_sample(table):
    """Trim one sample and take its edge, ripple, attenuation and mask margin at the kept code, in its band."""
    band = table.get("band", 0)
    ripple_hz, stop_hz, target_khz = trim.band_mask(band)
    code, gain, edge = trim_sample(table, target_khz, ripple_hz)
    return Sample(
        code=code,
        edge_khz=edge,
        ripple_db=measure.ripple_db(trim.SWEEP_HZ, gain, ripple_hz),
        atten_db=measure.atten_db(trim.SWEEP_HZ, gain, stop_hz, ripple_hz),
        mask_margin_db=measure.mask_margin_db(trim.SWEEP_HZ, gain, ripple_hz, stop_hz),
        band=band,
    )


def run_corner(table, sigmas, samples, seed):
    """Trimmed samples of one corner's model table under mismatch."""
    table = check_table(table)
    if not isinstance(samples, (int, np.integer)) or samples < 1:
        raise ValueError(f"samples must be a positive whole number, got {samples!r}")
    gm, gout = draw_scales(sigmas, samples, seed)
    results = []
    for index in range(samples):
        gm_scale = {name: values[index] for name, values in gm.items()}
        gout_scale = {name: values[index] for name, values in gout.items()}
        results.append(measure_sample(scaled_table(table, gm_scale, gout_scale)))
    return results


# results

def code_counts(samples):
    """Number of samples kept at each code."""
    return np.bincount([sample.code for sample in samples], minlength=trim.CODES)


def summarize(samples):
    """Edge, margin, code and yield figures over the samples of one corner."""
    if not samples:
        raise ValueError("summarize: no samples")
    edges = np.array([sample.edge_khz for sample in samples])
    margins = np.array([sample.mask_margin_db for sample in samples])
    codes = np.array([sample.code for sample in samples])
    passed = sum(sample.passed for sample in samples)
    return {
        "samples": len(samples),
        "edge_mean_khz": float(np.mean(edges)),
        "edge_sigma_khz": float(np.std(edges, ddof=1)) if len(samples) > 1 else 0.0,
        "edge_min_khz": float(np.min(edges)),
        "edge_max_khz": float(np.max(edges)),
        "margin_min_db": float(np.min(margins)),
        "margin_mean_db": float(np.mean(margins)),
        "code_min": int(np.min(codes)),
        "code_max": int(np.max(codes)),
        "code_mode": int(np.argmax(code_counts(samples))),
        "yield_pct": 100.0 * passed / len(samples),
        "trim_failures": sum(sample.trim_failed for sample in samples),
    }
