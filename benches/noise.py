from filterbench import Corner, filter_top, report, simulate, trim_search
from model import measure, spice

corner = Corner()
figures, _, _ = trim_search(corner)
code = figures["code"]

body = filter_top(code) + """
.control
noise v(outp, outn) vsp dec 40 10 20k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
"""
simulate(corner, "noise", f"patgyr output noise at code {code}", body)
data = spice.read_wrdata(corner.folder / "noise.dat", ["onoise_spectrum"])
gain = 10 ** (figures["passband_db"] / 20)
report({"input_uvrms": measure.input_noise_uvrms(data["frequency"], data["onoise_spectrum"], gain),
        "code": code})
