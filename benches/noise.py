import math

import numpy as np

from corner import Corner, report, simulate
from netlists import core_capacitors, require_extracted_core
from wholefilter import SOURCE_OHMS, filter_top, solve_at_band
from blocks import INSTANCES, model_elements, noise_currents, sizing
from trimming import band_trim, trim_search
from model import ladder, measure, spice, trim

# band code 3, its ripple edge as the top of the band
BAND = 3

corner = Corner()
require_extracted_core(corner)
kept = {}
figures, table, mims = trim_search(corner, kept)
code = figures["code"]
band_figures = band_trim(corner, BAND, kept["table"], kept["mims"], code)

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

# band code 3 on transistors, 100 Hz to its ripple edge
band_code = band_figures["code"]
ripple_hz, _, _ = trim.band_mask(BAND)
control = f"""
.control
noise v(outp, outn) vsp dec 40 10 {2 * ripple_hz:g}
setplot noise1
wrdata noise_band{BAND}.dat onoise_spectrum
.endc
"""
solve_at_band(corner, f"noise_band{BAND}", f"patgyr output noise at code {band_code}, band code {BAND}",
              filter_top(band_code, band=None), BAND, control)
data = spice.read_wrdata(corner.folder / f"noise_band{BAND}.dat", ["onoise_spectrum"])
band_gain = 10 ** (band_figures["passband_db"] / 20)
band_noise = measure.input_noise_uvrms(data["frequency"], data["onoise_spectrum"], band_gain, f_hi=ripple_hz)

figures = {"input_uvrms": transistors, f"input_band{BAND}_uvrms": band_noise, f"code_band{BAND}": band_code, "model_input_uvrms": model, "model_noise_ratio": model / transistors,
           "code": code}
for instance, *_ in INSTANCES:
    if instance in ("gm_in", "gm_src", "gyr_a_fwd"):
        kind = sizing(instance)
        figures[f"noise_white_{kind}_fa"] = math.sqrt(currents[instance]["white"]) * 1e15
        figures[f"noise_corner_{kind}_hz"] = currents[instance]["flicker"] / currents[instance]["white"]
report(figures)
