from filterbench import Corner, MID_CODE, filter_response, report, response_figures, trim_search

corner = Corner()
figures, _, _ = trim_search(corner)
untrimmed = response_figures(*filter_response(corner, MID_CODE, "untrimmed"))
figures["edge_untrimmed_khz"] = untrimmed["edge_khz"]
report(figures)
