from corner import Corner, report
from trimming import band_trim, trim_search
from netlists import require_extracted_core

# band codes 1 to 3 share band code 0's trim table, each with one characterisation of its own
BANDS = (1, 2, 3)
# printed name of each band figure, with {k} for the band code
SHARED = {"edge_khz": "edge_band{k}_khz", "mask_margin_db": "mask_margin_band{k}_db", "code": "code_band{k}",
          "edge_at_band0_code_khz": "edge_band{k}_at_code0_khz", "ripple_db": "ripple_band{k}_db",
          "atten_db": "atten_band{k}_db"}
BAND3 = {"model_error_pct": "model_error_band3_pct", "model_edge_khz": "model_edge_band3_khz",
         "model_code": "model_code_band3"}

corner = Corner()
require_extracted_core(corner)
kept = {}
band0, _, _ = trim_search(corner, kept)
figures = {"code": band0["code"], "edge_khz": band0["edge_khz"]}
for band in BANDS:
    found = band_trim(corner, band, kept["table"], kept["mims"], band0["code"])
    for name, printed in (SHARED | (BAND3 if band == 3 else {})).items():
        figures[printed.format(k=band)] = found[name]
report(figures)
