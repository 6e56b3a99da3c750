from corner import Corner, report
from wholefilter import MID_CODE, filter_response, response_figures
from trimming import trim_search
from netlists import require_extracted_core

corner = Corner()
require_extracted_core(corner)
figures, _, _ = trim_search(corner)
untrimmed = response_figures(*filter_response(corner, MID_CODE, "untrimmed"))
figures["edge_untrimmed_khz"] = untrimmed["edge_khz"]
report(figures)
