from corner import Corner, report
from wholefilter import MID_CODE, filter_response, response_figures
from trimming import band_trim, trim_search
from netlists import require_extracted_core

# band codes 1 to 3 share band code 0's trim table, each with one characterisation of its own
BANDS = (1, 2, 3)
# printed name of each band figure, with {k} for the band code
SHARED = {"edge_khz": "edge_band{k}_khz", "mask_margin_db": "mask_margin_band{k}_db", "code": "code_band{k}",
          "edge_at_band0_code_khz": "edge_band{k}_at_code0_khz"}
BAND3 = {"ripple_db": "ripple_band3_db", "atten_db": "atten_band3_db", "model_error_pct": "model_error_band3_pct",
         "model_edge_khz": "model_edge_band3_khz", "model_code": "model_code_band3"}

corner = Corner()
require_extracted_core(corner)
kept = {}
figures, _, _ = trim_search(corner, kept)
untrimmed = response_figures(*filter_response(corner, MID_CODE, "untrimmed"))
figures["edge_untrimmed_khz"] = untrimmed["edge_khz"]
for band in BANDS:
    found = band_trim(corner, band, kept["table"], kept["mims"], figures["code"])
    for name, printed in (SHARED | (BAND3 if band == 3 else {})).items():
        figures[printed.format(k=band)] = found[name]
report(figures)
