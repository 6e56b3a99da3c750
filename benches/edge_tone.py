import math

from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import tone_response
from trimming import trim_search
from model import measure, spice

TONE_HZ = 7e3
PEAK_V = 0.1
STOP_S = 3e-3
PERIODS = 7

corner = Corner()
require_extracted_core(corner)
figures, _, _ = trim_search(corner)
code = figures["code"]
response = spice.read_wrdata(corner.folder / "trimmed_response.dat", ["gain"])
gain_ac = measure.gain_at_db(response["frequency"], response["gain"], TONE_HZ)

time, vout, vin = tone_response(corner, code, "edge_tone", TONE_HZ, PEAK_V, STOP_S, 0.5e-6)
fundamental, third = measure.harmonic_amplitudes(time, vout, TONE_HZ, PERIODS, (1, 3))
(source,) = measure.harmonic_amplitudes(time, vin, TONE_HZ, PERIODS, (1,))
gain_large = 20 * math.log10(fundamental / source)
report({"gain_large_db": gain_large, "gain_ac_db": gain_ac, "compression_db": gain_ac - gain_large,
        "hd3_dbc": 20 * math.log10(third / fundamental), "code": code})
