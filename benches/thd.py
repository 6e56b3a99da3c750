from filterbench import Corner, filter_top, report, simulate, trim_search
from model import measure, spice

TONE_HZ = 1e3
PEAK_V = 0.1
RAMP_S = 10e-6
STOP_S = 8e-3
PERIODS = 4

corner = Corner()
figures, _, _ = trim_search(corner)
code = figures["code"]

# supply ramp and tone start together, so start-up is part of the run
half = PEAK_V / 2
body = filter_top(code, plus=f"sin(0 {half:g} {TONE_HZ:g})", minus=f"sin(0 {-half:g} {TONE_HZ:g})",
                  supply=f"pwl(0 0 {RAMP_S:g} {corner.vdd:g})")
body += f"""
.control
tran 1u {STOP_S:g} 0 2u uic
let vout = v(outp) - v(outn)
wrdata thd.dat vout
.endc
"""
simulate(corner, "thd", f"patgyr distortion at code {code}", body)
data = spice.read_wrdata(corner.folder / "thd.dat", ["vout"])
report({"thd_dbc": measure.thd_dbc(data["time"], data["vout"], TONE_HZ, PERIODS), "code": code})
