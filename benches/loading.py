import csv

from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import LOAD_FARADS, filter_response, response_figures
from trimming import band_trim, trim_search
from model import measure

# converter rates in S/s; a sampled input of C at f_s draws f_s C, a resistor of 1 / (f_s C) to its common mode
RATES = (24e3, 48e3, 96e3, 192e3, 384e3, 768e3)
MARGIN_DB = 0.2

# band codes 1 to 3 at their own converter rate, 24 kS/s times band code + 1
BANDS = (1, 2, 3)
BAND_RATE = 24e3


def loaded(corner, code, rate, name, band=0):
    ohms = 1 / (rate * LOAD_FARADS)
    extra = f"rlp outp vcm {ohms:.6g}\nrln outn vcm {ohms:.6g}\n"
    return response_figures(*filter_response(corner, code, name, extra, band=band), band)


corner = Corner()
require_extracted_core(corner)
figures, _, _ = trim_search(corner)
code = figures["code"]

rows = [(0, "none", figures)]
for rate in RATES:
    rows.append((0, rate, loaded(corner, code, rate, f"loading_{rate / 1e3:g}k")))
band_rows = []
for band in BANDS:
    band_code = band_trim(corner, band, code)["code"]
    rate = BAND_RATE * (band + 1)
    band_rows.append((band, rate, loaded(corner, band_code, rate, f"loading_band{band}_{rate / 1e3:g}k", band)))

with open(corner.folder / "loading.csv", "w", newline="") as handle:
    writer = csv.writer(handle)
    writer.writerow(["band", "rate_ks", "ripple_db", "edge_khz", "mask_margin_db"])
    for band, rate, found in rows + band_rows:
        writer.writerow([band, rate if rate == "none" else f"{rate / 1e3:g}",
                         *(f"{found[key]:.4f}" for key in ("ripple_db", "edge_khz", "mask_margin_db"))])

printed = {"code": code}
for _, rate, found in rows[1:]:
    label = f"{rate / 1e3:g}k"
    printed[f"ripple_{label}_db"] = found["ripple_db"]
    printed[f"edge_{label}_khz"] = found["edge_khz"]
    printed[f"margin_{label}_db"] = found["mask_margin_db"]
margins = [found["mask_margin_db"] for _, _, found in rows[1:]]
printed["rate_max_ks"] = measure.highest_rate_hz(RATES, margins, MARGIN_DB) / 1e3
for band, rate, found in band_rows:
    printed[f"margin_band{band}_{rate / 1e3:g}k_db"] = found["mask_margin_db"]
    printed[f"edge_band{band}_{rate / 1e3:g}k_khz"] = found["edge_khz"]
report(printed)
