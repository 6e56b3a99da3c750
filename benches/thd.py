import math

from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import tone_response
from blocks import large_signal_inputs
from trimming import band_trim, trim_search
from model import large_signal, measure

TONE_HZ = 1e3
PEAK_V = 0.1
STOP_S = 8e-3
PERIODS = 4

# band code 3 at four times the tone
BAND = 3
BAND_TONE_HZ = 4e3
BAND_STOP_S = 4e-3
BAND_PERIODS = 8

corner = Corner()
core = require_extracted_core(corner)
kept = {}
figures, table, mims = trim_search(corner, kept)
code = figures["code"]
band_code = band_trim(corner, BAND, kept["table"], kept["mims"], code)["code"]

# transistors
time, vout, vin = tone_response(corner, code, "thd", TONE_HZ, PEAK_V, STOP_S, 1e-6)
fundamental, third = measure.harmonic_amplitudes(time, vout, TONE_HZ, PERIODS, (1, 3))
(source,) = measure.harmonic_amplitudes(time, vin, TONE_HZ, PERIODS, (1,))

band_time, band_out, _ = tone_response(corner, band_code, f"thd_band{BAND}", BAND_TONE_HZ, PEAK_V, BAND_STOP_S, 0.5e-6,
                                       band=BAND)
band_thd = measure.thd_dbc(band_time, band_out, BAND_TONE_HZ, BAND_PERIODS)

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
        f"thd_band{BAND}_dbc": band_thd,
        f"code_band{BAND}": band_code,
        "code": code})
