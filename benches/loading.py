import csv

from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import LOAD_FARADS, filter_response, response_figures
from trimming import trim_search
from model import measure

# converter rates in S/s; a sampled input of C at f_s draws f_s C, a resistor of 1 / (f_s C) to its common mode
RATES = (24e3, 48e3, 96e3, 192e3, 384e3, 768e3)
MARGIN_DB = 0.2

corner = Corner()
require_extracted_core(corner)
figures, _, _ = trim_search(corner)
code = figures["code"]

rows = [("none", figures)]
for rate in RATES:
    ohms = 1 / (rate * LOAD_FARADS)
    name = f"loading_{rate / 1e3:g}k"
    extra = f"rlp outp vcm {ohms:.6g}\nrln outn vcm {ohms:.6g}\n"
    f, gain = filter_response(corner, code, name, extra)
    rows.append((rate, response_figures(f, gain)))

with open(corner.folder / "loading.csv", "w", newline="") as handle:
    writer = csv.writer(handle)
    writer.writerow(["rate_ks", "ripple_db", "edge_khz", "mask_margin_db"])
    for rate, found in rows:
        writer.writerow([rate if rate == "none" else f"{rate / 1e3:g}",
                         *(f"{found[key]:.4f}" for key in ("ripple_db", "edge_khz", "mask_margin_db"))])

printed = {"code": code}
for rate, found in rows[1:]:
    label = f"{rate / 1e3:g}k"
    printed[f"ripple_{label}_db"] = found["ripple_db"]
    printed[f"edge_{label}_khz"] = found["edge_khz"]
    printed[f"margin_{label}_db"] = found["mask_margin_db"]
margins = [found["mask_margin_db"] for _, found in rows[1:]]
printed["rate_max_ks"] = measure.highest_rate_hz(RATES, margins, MARGIN_DB) / 1e3
report(printed)
