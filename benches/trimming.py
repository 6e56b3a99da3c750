import shutil

import numpy as np

from blocks import INSTANCES, characterise, model_elements
from netlists import core_capacitors
from wholefilter import CODES, MID_CODE, filter_response, response_figures

from model import ladder, trim

# production trim condition: the corner's process and passives at room temperature and nominal supply
TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def trim_search(corner):
    """Trim once at the trim condition, then hold the code at the corner's own temperature and supply.

    The model bisects on block characterisations at the trim condition,
    characterising only the codes it visits, and the filter on transistors
    there picks among its code and the neighbours. The figures are those of
    the held code at the corner; the returned table and MIMs are the
    corner's own at the held code.
    """
    tester = corner.at(TRIM_TEMP, TRIM_VDD, "trim")
    core = core_capacitors(corner)
    table, mims = {}, {}

    def model_edges(codes):
        found, measured = characterise(tester, codes, "block_" + "_".join(str(code) for code in codes))
        table.update(found)
        mims.update(measured)
        return {code: model_edge(table[code], mims, core) for code in codes}

    proposal = trim.bisect(model_edges)
    candidates = transistor_check(tester, proposal.code, trim.TARGET_KHZ)
    code = nearest(candidates, trim.TARGET_KHZ)

    # held code at the corner
    if tester is corner:
        if code not in table:
            model_edges([code])
        held_table, held_mims = table, mims
        shutil.copyfile(corner.folder / f"trim_{code}.dat", corner.folder / "trimmed_response.dat")
        figures = dict(candidates[code])
    else:
        held_table, held_mims = characterise(corner, [code], "held")
        figures = response_figures(*filter_response(corner, code, "trimmed_response"))
    model = model_edge(held_table[code], held_mims, core)
    figures["edge_trim_khz"] = candidates[code]["edge_khz"]
    figures["model_edge_khz"] = model
    figures["model_error_pct"] = abs(model / figures["edge_khz"] - 1) * 100
    figures["model_code"] = proposal.code
    figures["code"] = code
    figures["codes_characterised"] = len(table)
    figures.update(reach(table))
    return figures, held_table, held_mims


def model_edge(entry, mims, core, ripple_hz=trim.RIPPLE_HZ):
    return trim.model_edge_khz(ladder.measured_elements(model_elements(entry, mims, core)), ripple_hz)


def nearest(candidates, target_khz):
    return min(candidates, key=lambda code: abs(candidates[code]["edge_khz"] - target_khz))


# codes the transistor check may add past the model's neighbours before it gives up
MOST_EXTRA_CODES = 2


def transistor_check(tester, proposal, target_khz):
    """Filter response figures at the model's code and its neighbours at the trim condition.

    When the nearest edge lies at an end of the set, the check goes one code
    further that way, at most MOST_EXTRA_CODES times, because the code it
    wants may lie beyond. It fails when it reaches code 0 or 31.
    """
    candidates = {}

    def check(code):
        if not 0 < code < CODES - 1:
            raise RuntimeError(f"trim out of range: the transistor check reached code {code}")
        candidates[code] = response_figures(*filter_response(tester, code, f"trim_{code}"))

    for code in (proposal - 1, proposal, proposal + 1):
        check(code)
    for _ in range(MOST_EXTRA_CODES + 1):
        best = nearest(candidates, target_khz)
        if min(candidates) < best < max(candidates):
            return candidates
        if len(candidates) == 3 + MOST_EXTRA_CODES:
            break
        check(best + (1 if best == max(candidates) else -1))
    raise RuntimeError(f"trim: the nearest edge to {target_khz} kHz is still at the end of codes "
                       f"{sorted(candidates)} on transistors")


def reach(table):
    """Gm at codes 0 and 31 over the mid code's for every trimmed gm; the worst instance counts."""
    low, high = [], []
    for instance, _, _, element in INSTANCES:
        if element == "G_in":
            continue
        try:
            values = [float(table[code][instance]["gm"]) for code in (0, MID_CODE, CODES - 1)]
        except (KeyError, TypeError, ValueError):
            raise RuntimeError(f"reach: no gm of {instance} at codes 0, {MID_CODE} and {CODES - 1}") from None
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise RuntimeError(f"reach: {instance} has a non-positive or non-finite gm")
        low.append(values[0] / values[1])
        high.append(values[2] / values[1])
    return {"gm_code0_ratio": max(low), "gm_code31_ratio": min(high)}


def model_table(corner, table, mims, core):
    """Every gm, output conductance and node capacitance at every code, kept for the model's records."""
    capacitances = [model_elements(table[code], mims, core) for code in range(CODES)]
    return {
        "corner": corner.name,
        "codes": CODES,
        "gm": {element: [table[code][instance]["gm"] for code in range(CODES)]
               for instance, _, _, element in INSTANCES},
        "g_out": {element: [table[code][instance]["g_out"] for code in range(CODES)]
                  for instance, _, _, element in INSTANCES},
        "capacitances": {name: [values[name] for values in capacitances] for name in ladder.CAPACITANCES},
    }


def band_scaled_table(table, section_entry):
    """Band-0 table moved to another band code by the measured ratio of each instance at the mid code.

    section_entry holds each instance at the mid code with the band's sections
    on. gm and output conductance scale by their ratio there, and the
    capacitances shift by their difference, since the sections add device
    capacitance that does not follow the code.
    """
    base = table[MID_CODE]
    missing = [instance for instance in base if instance not in section_entry]
    if missing:
        raise RuntimeError(f"band characterisation has no {', '.join(missing)}")
    scaled = {}
    for code, entry in table.items():
        scaled[code] = {}
        for instance, values in entry.items():
            band, mid = section_entry[instance], base[instance]
            if not all(mid[key] > 0 and band[key] > 0 for key in ("gm", "g_out")):
                raise RuntimeError(f"{instance}: non-positive gm or output conductance at the mid code")
            scaled[code][instance] = {
                "gm": values["gm"] * band["gm"] / mid["gm"],
                "g_out": values["g_out"] * band["g_out"] / mid["g_out"],
                "c_out": values["c_out"] + band["c_out"] - mid["c_out"],
                "c_in": values["c_in"] + band["c_in"] - mid["c_in"],
            }
    return scaled


def band_trim(corner, band, band0_code, model=False, held=True):
    """Code of another band code, found from band code 0's code, and the figures held at the corner.

    The transistors check band code 0's code and its two neighbours at the
    band code at the trim condition and keep the edge nearest the band's
    target. The search fails when the target lies beyond the edges of that
    set, since the code it wants is then further away. With model, the
    model's edge at the held code is compared with the transistors'. Without
    held, only the code and the trim condition's figures are returned.
    """
    ripple_hz, _, target_khz = trim.band_mask(band)
    tester = corner.at(TRIM_TEMP, TRIM_VDD, "trim")
    candidates = {}
    for code in (band0_code - 1, band0_code, band0_code + 1):
        if not 0 <= code < CODES:
            raise RuntimeError(f"band code {band}: code {code} of the check lies outside 0..{CODES - 1}")
        f, gain = filter_response(tester, code, f"trim_band{band}_{code}", band=band)
        candidates[code] = response_figures(f, gain, band)
    edges = [candidates[code]["edge_khz"] for code in candidates]
    if not min(edges) <= target_khz <= max(edges):
        raise RuntimeError(f"band code {band}: {target_khz} kHz lies outside the edges {min(edges):.3f} to "
                           f"{max(edges):.3f} kHz of codes {sorted(candidates)}")
    code = nearest(candidates, target_khz)
    if code in (0, CODES - 1):
        raise RuntimeError(f"trim out of range at band code {band}: transistors chose code {code}")

    if tester is corner:
        shutil.copyfile(corner.folder / f"trim_band{band}_{code}.dat", corner.folder / f"trimmed_band{band}.dat")
        figures = dict(candidates[code])
    elif not held:
        figures = dict(candidates[code])
    else:
        figures = response_figures(*filter_response(corner, code, f"trimmed_band{band}", band=band), band)
    figures["edge_trim_khz"] = candidates[code]["edge_khz"]
    figures["code"] = code
    if model:
        table, mims = characterise(corner, [code], f"held_band{band}", band=band)
        model_khz = model_edge(table[code], mims, core_capacitors(corner), ripple_hz)
        figures["model_edge_khz"] = model_khz
        figures["model_error_pct"] = abs(model_khz / figures["edge_khz"] - 1) * 100
    return figures
