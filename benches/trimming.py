import json
import shutil

from blocks import INSTANCES, characterise, model_elements, trim_law
from netlists import core_capacitors
from wholefilter import CODES, MID_CODE, filter_response, response_figures

from model import ladder, trim

# characterisation of a band, one code at the trim condition
BAND_BLOCK = "block_band{band}"

# production trim condition: the corner's process and passives at room temperature and nominal supply
TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def trim_search(corner, kept=None):
    """Trim once at the trim condition, then hold the code at the corner's own temperature and supply.

    The model proposes a code from block benches at the trim condition, and
    the filter on transistors there picks among it and its neighbours. The
    figures are those of the held code at the corner. The returned table and
    MIMs are the corner's own, at the held code. kept, when given, receives
    the trim condition's table and MIMs for band_trim.
    """
    tester = corner.at(TRIM_TEMP, TRIM_VDD, "trim")
    table, mims = characterise(tester, range(CODES))
    if kept is not None:
        kept.update(table=table, mims=mims)
    core = core_capacitors(corner)
    proposal = model_proposal(table, mims, core)

    candidates = {}
    for code in (proposal.code - 1, proposal.code, proposal.code + 1):
        f, gain = filter_response(tester, code, f"trim_{code}")
        candidates[code] = response_figures(f, gain)
    code = min(candidates, key=lambda c: abs(candidates[c]["edge_khz"] - trim.TARGET_KHZ))
    if code in (0, CODES - 1):
        raise RuntimeError(f"trim out of range: transistors chose code {code}")
    # the records' table is the trim condition's, where the model searches
    (corner.folder / "model_table.json").write_text(json.dumps(model_table(corner, table, mims, core), indent=1))

    # held code at the corner
    if tester is corner:
        held_table, held_mims = table, mims
        shutil.copyfile(corner.folder / f"trim_{code}.dat", corner.folder / "trimmed_response.dat")
        figures = dict(candidates[code])
    else:
        held_table, held_mims = characterise(corner, [code])
        figures = response_figures(*filter_response(corner, code, "trimmed_response"))
    model_edge = trim.model_edge_khz(ladder.measured_elements(model_elements(held_table[code], held_mims, core)))
    figures["edge_trim_khz"] = candidates[code]["edge_khz"]
    figures["model_edge_khz"] = model_edge
    figures["model_error_pct"] = abs(model_edge / figures["edge_khz"] - 1) * 100
    figures["model_code"] = proposal.code
    figures["code"] = code
    figures.update(trim_law(table))
    return figures, held_table, held_mims


def model_proposal(table, mims, core, target_khz=trim.TARGET_KHZ, ripple_hz=trim.RIPPLE_HZ):
    """The model's code from a table of every code: trimmed gms per code, the rest at the mid code."""
    trimmed = {element: [table[code][instance]["gm"] for code in range(CODES)]
               for instance, _, _, element in INSTANCES if element != "G_in"}
    fixed = model_elements(table[MID_CODE], mims, core)
    for element in trimmed:
        fixed.pop(element)
    return trim.search(trimmed, fixed, target_khz, ripple_hz)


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


def band_trim(corner, band, table, mims, held_code):
    """Trim of another band code from the band-0 table, held at the corner.

    table and mims are band code 0's at the trim condition, as trim_search
    returns them through its model table; held_code is band code 0's held
    code at this corner. The model proposes from the band-0 table scaled by
    one characterisation of the band at the mid code, and the filter on
    transistors picks among the proposal and its neighbours. Figures carry
    the band's mask, and the figures of the band at band code 0's code are
    added for the datasheet.
    """
    ripple_hz, _, target_khz = trim.band_mask(band)
    tester = corner.at(TRIM_TEMP, TRIM_VDD, "trim")
    section, _ = characterise(tester, [MID_CODE], BAND_BLOCK.format(band=band), band=band)
    scaled = band_scaled_table(table, section[MID_CODE])
    core = core_capacitors(corner)
    proposal = model_proposal(scaled, mims, core, target_khz, ripple_hz)
    table_file = corner.folder / f"model_table_band{band}.json"
    table_file.write_text(json.dumps(model_table(corner, scaled, mims, core) | {"band": band}, indent=1))

    candidates = {}
    for code in (proposal.code - 1, proposal.code, proposal.code + 1):
        f, gain = filter_response(tester, code, f"trim_band{band}_{code}", band=band)
        candidates[code] = response_figures(f, gain, band)
    code = min(candidates, key=lambda c: abs(candidates[c]["edge_khz"] - target_khz))
    if code in (0, CODES - 1):
        raise RuntimeError(f"trim out of range at band code {band}: transistors chose code {code}")

    held, held_mims = characterise(corner, [code], f"held_band{band}", band=band)
    if tester is corner:
        shutil.copyfile(corner.folder / f"trim_band{band}_{code}.dat", corner.folder / f"trimmed_band{band}.dat")
        figures = dict(candidates[code])
    else:
        figures = response_figures(*filter_response(corner, code, f"trimmed_band{band}", band=band), band)
    model_edge = trim.model_edge_khz(ladder.measured_elements(model_elements(held[code], held_mims, core)), ripple_hz)
    figures["model_edge_khz"] = model_edge
    figures["model_error_pct"] = abs(model_edge / figures["edge_khz"] - 1) * 100
    figures["model_code"] = proposal.code
    figures["code"] = code
    if held_code == code:
        figures["edge_at_band0_code_khz"] = figures["edge_khz"]
    else:
        f, gain = filter_response(corner, held_code, f"band{band}_at_code{held_code}", band=band)
        figures["edge_at_band0_code_khz"] = response_figures(f, gain, band)["edge_khz"]
    figures["edge_at_band0_code_error_pct"] = (figures["edge_at_band0_code_khz"] / target_khz - 1) * 100
    return figures
