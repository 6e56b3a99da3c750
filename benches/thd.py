import math

from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import tone_response
from blocks import large_signal_inputs
from trimming import trim_search
from model import large_signal, measure

TONE_HZ = 1e3
PEAK_V = 0.1
STOP_S = 8e-3
PERIODS = 4

corner = Corner()
core = require_extracted_core(corner)
figures, table, mims = trim_search(corner)
code = figures["code"]

# transistors
time, vout, vin = tone_response(corner, code, "thd", TONE_HZ, PEAK_V, STOP_S, 1e-6)
fundamental, third = measure.harmonic_amplitudes(time, vout, TONE_HZ, PERIODS, (1, 3))
(source,) = measure.harmonic_amplitudes(time, vin, TONE_HZ, PERIODS, (1,))

# model, from each gm's DC transfer curve at this code
elements, curves = large_signal_inputs(corner, code, table, mims, core)
record = large_signal.transient(elements, curves, TONE_HZ, PEAK_V, settling_periods=4, measured_periods=PERIODS)
model = large_signal.tone_figures(record, TONE_HZ, PEAK_V, PERIODS)

report({"thd_dbc": measure.thd_dbc(time, vout, TONE_HZ, PERIODS),
        "gain_large_db": 20 * math.log10(fundamental / source),
        "hd3_dbc": 20 * math.log10(third / fundamental),
        "model_thd_dbc": model["thd_dbc"],
        "model_hd3_dbc": model["hd3_dbc"],
        "model_gain_large_db": model["gain_db"],
        "code": code})
