from corner import Corner, report
from netlists import require_extracted_core
from wholefilter import tone_sequence_response
from trimming import trim_search
from model import measure, spice

PEAK_V = 0.1

# tone, periods driven, periods measured at the end; the first tone also covers start-up
TONES = ((1e3, 4, 2), (4e3, 12, 8), (6.5e3, 20, 13), (7e3, 21, 14))

corner = Corner()
require_extracted_core(corner)
figures, _, _ = trim_search(corner)
code = figures["code"]
response = spice.read_wrdata(corner.folder / "trimmed_response.dat", ["gain"])

time, vout, vin, ends = tone_sequence_response(corner, code, "fullscale", [(f, n) for f, n, _ in TONES], PEAK_V, 0.5e-6)
found = {"code": code}
large = []
for (tone, _, measured), end in zip(TONES, ends):
    label = f"{tone / 1e3:g}".replace(".", "k") + ("" if tone % 1e3 else "k")
    gain_large = measure.tone_gain_db(time, vout, vin, tone, end, measured)
    gain_small = measure.gain_at_db(response["frequency"], response["gain"], tone)
    found[f"gain_large_{label}_db"] = gain_large
    found[f"gain_small_{label}_db"] = gain_small
    found[f"compression_{label}_db"] = gain_small - gain_large
    large.append(gain_large)
found["spread_db"] = measure.spread_db(large)
found["compression_max_db"] = max(abs(found[name]) for name in list(found) if name.startswith("compression_"))
report(found)
