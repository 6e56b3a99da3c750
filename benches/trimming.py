import json
import shutil

from blocks import INSTANCES, characterise, model_elements, trim_law
from netlists import core_capacitors
from wholefilter import CODES, MID_CODE, filter_response, response_figures

from model import ladder, trim


def trim_search(corner):
    """Production-style trim: the model proposes a code, the filter on transistors picks among it and its neighbours."""
    table, mims = characterise(corner, range(CODES))
    core = core_capacitors(corner)
    trimmed = {element: [table[code][instance]["gm"] for code in range(CODES)]
               for instance, _, _, element in INSTANCES if element != "G_in"}
    fixed = model_elements(table[MID_CODE], mims, core)
    for element in trimmed:
        fixed.pop(element)
    proposal = trim.search(trimmed, fixed)

    candidates = {}
    for code in (proposal.code - 1, proposal.code, proposal.code + 1):
        f, gain = filter_response(corner, code, f"trim_{code}")
        candidates[code] = (f, gain, response_figures(f, gain))
    code = min(candidates, key=lambda c: abs(candidates[c][2]["edge_khz"] - trim.TARGET_KHZ))
    if code in (0, CODES - 1):
        raise RuntimeError(f"trim out of range: transistors chose code {code}")

    shutil.copyfile(corner.folder / f"trim_{code}.dat", corner.folder / "trimmed_response.dat")
    model_edge = trim.model_edge_khz(ladder.measured_elements(model_elements(table[code], mims, core)))
    figures = dict(candidates[code][2])
    figures["model_edge_khz"] = model_edge
    figures["model_error_pct"] = abs(model_edge / figures["edge_khz"] - 1) * 100
    figures["model_code"] = proposal.code
    figures["code"] = code
    figures.update(trim_law(table))
    (corner.folder / "model_table.json").write_text(json.dumps(model_table(corner, table, mims, core), indent=1))
    return figures, table, mims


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
