import math

import numpy as np

from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import tone_sequence_response
from blocks import large_signal_inputs
from trimming import band_trim, trim_search
from model import large_signal, measure, spice

PEAK_V = 0.1
# a 1 us step reads 0.009 dB more compression at 7 kHz than 0.5 us, and 2 us 0.046 dB (fast_hot)
STEP_S = 0.5e-6

# tone, periods driven, periods measured at its end. the first tone settles from the operating point for
# 1 ms, about ten time constants of the ladder's slowest pole, and also gives the THD row; a later tone
# starts from the last one's steady state and settles for about 0.75 ms
TONES = ((1e3, 3, 2), (4e3, 6, 3), (6.5e3, 10, 5), (7e3, 10, 5))
THD_HZ, _, THD_PERIODS = TONES[0]

# band code 2 at its own code; band codes 1 and 3 are in the noise bench
BANDS = (2,)


def tone_label(tone):
    return f"{tone / 1e3:g}".replace(".", "k") + ("" if tone % 1e3 else "k")


def before(time, values, end):
    """The record up to the end of one tone of the sequence."""
    kept = np.asarray(time) <= end
    return np.asarray(time)[kept], np.asarray(values)[kept]


corner = Corner()
core = require_extracted_core(corner)
figures, table, mims = trim_search(corner)
code = figures["code"]
response = spice.read_wrdata(corner.folder / "trimmed_response.dat", ["gain"])

# transistors, every tone in one transient
time, vout, vin, ends = tone_sequence_response(corner, code, "tones", [(f, n) for f, n, _ in TONES], PEAK_V, STEP_S)
found = {"code": code}
first_time, first_out = before(time, vout, ends[0])
_, first_in = before(time, vin, ends[0])
fundamental, third = measure.harmonic_amplitudes(first_time, first_out, THD_HZ, THD_PERIODS, (1, 3))
(source,) = measure.harmonic_amplitudes(first_time, first_in, THD_HZ, THD_PERIODS, (1,))
found["thd_dbc"] = measure.thd_dbc(first_time, first_out, THD_HZ, THD_PERIODS)
found["gain_large_db"] = 20 * math.log10(fundamental / source)
found["hd3_dbc"] = 20 * math.log10(third / fundamental)

# full-scale passband
large = []
for (tone, _, measured), end in zip(TONES, ends):
    label = tone_label(tone)
    gain_large = measure.tone_gain_db(time, vout, vin, tone, end, measured)
    gain_small = measure.gain_at_db(response["frequency"], response["gain"], tone)
    found[f"gain_large_{label}_db"] = gain_large
    found[f"gain_small_{label}_db"] = gain_small
    found[f"compression_{label}_db"] = gain_small - gain_large
    large.append(gain_large)
found["spread_db"] = measure.spread_db(large)
found["compression_max_db"] = max(abs(found[f"compression_{tone_label(tone)}_db"]) for tone, _, _ in TONES)

# model, from each gm's DC transfer curve at this code
elements, curves = large_signal_inputs(corner, code, table, mims, core)
record = large_signal.transient(elements, curves, THD_HZ, PEAK_V, settling_periods=4, measured_periods=THD_PERIODS)
model = large_signal.tone_figures(record, THD_HZ, PEAK_V, THD_PERIODS)
found["model_thd_dbc"] = model["thd_dbc"]
found["model_hd3_dbc"] = model["hd3_dbc"]
found["model_gain_large_db"] = model["gain_db"]

for band in BANDS:
    held = band_trim(corner, band, code)
    found[f"edge_band{band}_khz"] = held["edge_khz"]
    found[f"mask_margin_band{band}_db"] = held["mask_margin_db"]
    found[f"code_band{band}"] = held["code"]

report(found)
