import math

import numpy as np

from corner import Corner, report, simulate
from netlists import core_capacitors, require_extracted_core
from wholefilter import SOURCE_OHMS, filter_top, solve_at_band, tone_response
from blocks import INSTANCES, model_elements, noise_currents, sizing
from trimming import band_trim, trim_search
from model import ladder, measure, spice, trim

# band codes 1 and 3 at their own codes, band code 3 with noise, THD and the model's edge; band code 2 is in
# the thd bench, which splits the band checks so that neither bench runs near 600 s at slow_cold
BANDS = (1, 3)
NOISE_BAND = 3

# THD at band code 3 at four times the band-0 tone, settled from the operating point for about 0.25 ms
THD_TONE_HZ = 4e3
THD_PERIODS = 4
THD_STOP_S = 1.5e-3
THD_STEP_S = 0.5e-6
THD_PEAK_V = 0.1
# printed name of each band figure, with {k} for the band code
BAND_FIGURES = {"ripple_db": "ripple_band{k}_db", "atten_db": "atten_band{k}_db", "edge_khz": "edge_band{k}_khz",
                "mask_margin_db": "mask_margin_band{k}_db", "code": "code_band{k}"}

corner = Corner()
require_extracted_core(corner)
figures, table, mims = trim_search(corner)
code = figures["code"]

# transistors
body = filter_top(code) + """
.control
noise v(outp, outn) vsp dec 40 10 20k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
"""
simulate(corner, "noise", f"patgyr output noise at code {code}", body)
data = spice.read_wrdata(corner.folder / "noise.dat", ["onoise_spectrum"])
f = data["frequency"]
gain = 10 ** (figures["passband_db"] / 20)
transistors = measure.input_noise_uvrms(f, data["onoise_spectrum"], gain)

# model, from each gm's own noise current at this code
currents = noise_currents(corner, code)
noise = {element: currents[instance] for instance, _, _, element in INSTANCES}
elements = ladder.measured_elements(model_elements(table[code], mims, core_capacitors(corner)))
kelvin = corner.temp + 273.15
onoise = np.sqrt(ladder.output_noise(elements, f, ladder.measured_noise_currents(noise, f)) ** 2
                 + ladder.source_noise(elements, f, SOURCE_OHMS, kelvin) ** 2)
model_gain_db = 20 * np.log10(np.abs(ladder.response(elements, f)))
model_gain = 10 ** (measure.passband_max_db(f, model_gain_db) / 20)
model = measure.input_noise_uvrms(f, onoise, model_gain)

# input-referred densities, kept for the datasheet plot
np.savetxt(corner.folder / "noise_density.csv",
           np.column_stack([f, data["onoise_spectrum"] / gain, onoise / model_gain]),
           delimiter=",", header="frequency_hz,transistors_v_per_rthz,model_v_per_rthz", comments="")

printed = {name: figures[name] for name in ("ripple_db", "edge_khz", "mask_margin_db", "code")}
printed.update({"input_uvrms": transistors, "model_input_uvrms": model, "model_noise_ratio": model / transistors})
for instance, *_ in INSTANCES:
    if instance in ("gm_in", "gm_src", "gyr_a_fwd"):
        kind = sizing(instance)
        printed[f"noise_white_{kind}_fa"] = math.sqrt(currents[instance]["white"]) * 1e15
        printed[f"noise_corner_{kind}_hz"] = currents[instance]["flicker"] / currents[instance]["white"]

# other band codes at their own codes
for band in BANDS:
    found = band_trim(corner, band, code, model=band == NOISE_BAND)
    for name, label in BAND_FIGURES.items():
        printed[label.format(k=band)] = found[name]
    if band == NOISE_BAND:
        printed[f"model_error_band{band}_pct"] = found["model_error_pct"]
        printed[f"model_edge_band{band}_khz"] = found["model_edge_khz"]
        band_found = found

# band code 3 on transistors, 100 Hz to its ripple edge
band_code = band_found["code"]
ripple_hz, _, _ = trim.band_mask(NOISE_BAND)
control = f"""
.control
noise v(outp, outn) vsp dec 40 10 {2 * ripple_hz:g}
setplot noise1
wrdata noise_band{NOISE_BAND}.dat onoise_spectrum
.endc
"""
solve_at_band(corner, f"noise_band{NOISE_BAND}", f"patgyr output noise at code {band_code}, band code {NOISE_BAND}",
              filter_top(band_code, band=None), NOISE_BAND, control)
data = spice.read_wrdata(corner.folder / f"noise_band{NOISE_BAND}.dat", ["onoise_spectrum"])
band_gain = 10 ** (band_found["passband_db"] / 20)
printed[f"input_band{NOISE_BAND}_uvrms"] = measure.input_noise_uvrms(data["frequency"], data["onoise_spectrum"],
                                                                     band_gain, f_hi=ripple_hz)

time, vout, _ = tone_response(corner, band_code, f"thd_band{NOISE_BAND}", THD_TONE_HZ, THD_PEAK_V, THD_STOP_S,
                              THD_STEP_S, band=NOISE_BAND)
printed[f"thd_band{NOISE_BAND}_dbc"] = measure.thd_dbc(time, vout, THD_TONE_HZ, THD_PERIODS)
report(printed)
