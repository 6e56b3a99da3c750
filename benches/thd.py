from filterbench import Corner, report, require_extracted_core, tone_response, trim_search
from model import measure

TONE_HZ = 1e3
PEAK_V = 0.1
STOP_S = 8e-3
PERIODS = 4

corner = Corner()
require_extracted_core(corner)
figures, _, _ = trim_search(corner)
code = figures["code"]

time, vout, _ = tone_response(corner, code, "thd", TONE_HZ, PEAK_V, STOP_S, 1e-6)
report({"thd_dbc": measure.thd_dbc(time, vout, TONE_HZ, PERIODS), "code": code})
