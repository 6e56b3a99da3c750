import json
import shutil

from blocks import INSTANCES, characterise, model_elements, trim_law
from netlists import core_capacitors
from wholefilter import CODES, MID_CODE, filter_response, response_figures

from model import ladder, trim

# production trim condition: the corner's process and passives at room temperature and nominal supply
TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def trim_search(corner):
    """Trim once at the trim condition, then hold the code at the corner's own temperature and supply.

    The model proposes a code from block benches at the trim condition, and
    the filter on transistors there picks among it and its neighbours. The
    figures are those of the held code at the corner. The returned table and
    MIMs are the corner's own, at the held code.
    """
    tester = corner.at(TRIM_TEMP, TRIM_VDD, "trim")
    table, mims = characterise(tester, range(CODES))
    core = core_capacitors(corner)
    trimmed = {element: [table[code][instance]["gm"] for code in range(CODES)]
               for instance, _, _, element in INSTANCES if element != "G_in"}
    fixed = model_elements(table[MID_CODE], mims, core)
    for element in trimmed:
        fixed.pop(element)
    proposal = trim.search(trimmed, fixed)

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
