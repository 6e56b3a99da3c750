import math

from corner import nodeset_lines, simulate
from netlists import band_bits, band_pins
from model.spice import OperatingPointFailed
from model import measure, spice, trim

CODES = trim.CODES
MID_CODE = 16
SOURCE_OHMS = 10e3
LOAD_FARADS = 2e-12
SWEEP = "ac dec 40 1 10meg"

# patgyr's band pins as nets, and the switch from band code 0 that starts a hard operating point
BAND_NETS = "band_pin0 band_pin1"
SWITCH_S = 2e-6
SWITCH_STOP_S = 30e-6

# set once a band code's operating point has failed from a cold start in this bench
cold_start_failed = []
# .nodeset lines that a switch from band code 0 left, by run folder and band code, for this bench's later decks
switched_seeds = {}


def trim_pins(code):
    """Trim pins tied to vdd or vss, trim0 first."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")
    return " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(5))


def filter_top(code, plus="dc 0 ac 0.5", minus="dc 0 ac 0.5 180", supply="dc {vdd}", drive=None, band=0):
    """Whole filter from a 10 kohm differential source at vcm, 2 pF per output.

    drive replaces the two source lines from cm to sp and sn when given.
    band None leaves the band pins on the nets of BAND_NETS, for solve_at_band.
    """
    half = SOURCE_OHMS / 2
    if drive is None:
        drive = f"vsp sp cm {plus}\nvsn sn cm {minus}"
    return f"""
vdd vdd 0 {supply}
vss vss 0 0
xdut vdd vss inp inn outp outn vcm vdd {trim_pins(code)} {BAND_NETS if band is None else band_pins(band)} patgyr
ecm cm 0 vcm 0 1
{drive}
rsp sp inp {half:g}
rsn sn inn {half:g}
clp outp 0 {LOAD_FARADS:g}
cln outn 0 {LOAD_FARADS:g}
"""


def band_pin_sources(band, switched=False):
    """Sources on the band pin nets: the band code's levels, or a step to them from band code 0."""
    lines = []
    for index, bit in enumerate(band_bits(band)):
        level = f"{{vdd*{bit}}}"
        if switched:
            lines.append(f"vband_pin{index} band_pin{index} 0 pwl(0 0 {SWITCH_S:g} 0 {2 * SWITCH_S:g} {level})")
        else:
            lines.append(f"vband_pin{index} band_pin{index} 0 dc {level}")
    return "\n".join(lines) + "\n"


def switched_start(corner, name, title, circuit, band, filter_cells=True):
    """.nodeset lines for a circuit at a band code, from the state 26 us after a switch from band code 0."""
    body = circuit + band_pin_sources(band, switched=True) + f"""
.control
tran {SWITCH_S:g} {SWITCH_STOP_S:g} {SWITCH_STOP_S - SWITCH_S:g}
wrdata {name}.dat all
.endc
"""
    simulate(corner, name, f"{title}, switched from band code 0", body, filter_cells)
    rows = [line.split() for line in (corner.folder / f"{name}.dat").read_text().splitlines() if line.strip()]
    if len(rows) < 2 or len(rows[-1]) != len(rows[0]):
        raise RuntimeError(f"{name}: the switch transient wrote no whole last row")
    return nodeset_lines(rows[0], rows[-1], name)


def solve_at_band(corner, name, title, circuit, band, control, filter_cells=True):
    """Run a circuit at a band code, its band pins on the nets of BAND_NETS, and return the log.

    With the band sections on at slow_cold, gmin and source stepping can both
    fail, and ngspice's fallback transient then settles with the bias off,
    although the filter starts there and its operating point exists. The
    deck then runs again from the state that a switch from band code 0 leaves
    after 26 us, which converges at once. Once a cold start has failed, the
    bench's later decks at other band codes begin from the last switch at the
    same folder and band code, and make a switch of their own only when that
    seed fails too.
    """
    body = circuit + band_pin_sources(band)
    if band == 0 or not cold_start_failed:
        try:
            return simulate(corner, name, title, body + control, filter_cells)
        except OperatingPointFailed:
            if band == 0:
                raise
            cold_start_failed.append(name)
    seed = switched_seeds.get((corner.folder, band))
    if seed is not None:
        try:
            return simulate(corner, name, title, f"{body}{seed}\n{control}", filter_cells)
        except OperatingPointFailed:
            pass
    seed = switched_start(corner, f"{name}_switched", title, circuit, band, filter_cells)
    switched_seeds[(corner.folder, band)] = seed
    return simulate(corner, name, title, f"{body}{seed}\n{control}", filter_cells)


def filter_response(corner, code, name, extra="", band=0):
    """AC response of the whole filter at one code: frequency and gain in dB. extra adds lines to the top."""
    control = f"""
.control
{SWEEP}
let gain = db(v(outp) - v(outn))
wrdata {name}.dat gain
.endc
"""
    solve_at_band(corner, name, f"patgyr response at code {code}, band code {band}",
                  filter_top(code, band=None) + extra, band, control)
    data = spice.read_wrdata(corner.folder / f"{name}.dat", ["gain"])
    return data["frequency"], data["gain"]


def transient(corner, name, title, top, step_s, stop_s, band=0):
    """Transient of a filter top from its operating point: time, differential output, differential input.

    top leaves the band pins on the nets of BAND_NETS (filter_top with band
    None), so the operating point takes the same path as the AC decks.
    """
    control = f"""
.control
tran {step_s:g} {stop_s:.9g} 0 {2 * step_s:g}
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
wrdata {name}.dat vout vin
.endc
"""
    solve_at_band(corner, name, title, top, band, control)
    data = spice.read_wrdata(corner.folder / f"{name}.dat", ["vout", "vin"])
    return data["time"], data["vout"], data["vin"]


def tone_response(corner, code, name, tone_hz, peak_v, stop_s, step_s, band=0):
    """Transient of the whole filter with a differential tone from its operating point: time, output, input."""
    # the tone starts at zero phase, so the drive has no step
    half = peak_v / 2
    top = filter_top(code, plus=f"sin(0 {half:g} {tone_hz:g})", minus=f"sin(0 {-half:g} {tone_hz:g})", band=None)
    title = f"patgyr tone at {tone_hz / 1e3:g} kHz, {peak_v * 1e3:g} mV, code {code}, band code {band}"
    return transient(corner, name, title, top, step_s, stop_s, band)


def tone_sequence(tones, peak_v):
    """Tones one after another, each a whole number of its periods, as a behavioural source expression.

    tones holds (frequency, periods) pairs. Every tone starts at zero phase
    where the one before ends, so the drive has no step. Returns the
    expression and the end time of each tone.
    """
    terms, ends, start = [], [], 0.0
    for frequency, periods in tones:
        if frequency <= 0 or periods < 1 or periods != int(periods):
            raise ValueError(f"tone of {frequency:g} Hz for {periods} periods cannot be driven")
        end = start + periods / frequency
        terms.append((end, f"sin({2 * math.pi * frequency:.9g}*(time-{start:.9g}))"))
        ends.append(end)
        start = end
    expression = terms[-1][1]
    for end, term in reversed(terms[:-1]):
        expression = f"(time < {end:.9g} ? {term} : {expression})"
    return f"{peak_v / 2:g}*{expression}", ends


def tone_sequence_response(corner, code, name, tones, peak_v, step_s):
    """Transient of the whole filter driven by tone_sequence from its operating point: time, output, input, tone ends."""
    expression, ends = tone_sequence(tones, peak_v)
    drive = f"bsp sp cm v = {expression}\nbsn sn cm v = -({expression})"
    top = filter_top(code, drive=drive, band=None)
    title = f"patgyr tone sequence of {peak_v * 1e3:g} mV at code {code}"
    return (*transient(corner, name, title, top, step_s, ends[-1]), ends)


def response_figures(f, gain_db, band=0):
    ripple_hz, stop_hz, _ = trim.band_mask(band)
    return {
        "ripple_db": measure.ripple_db(f, gain_db, ripple_hz),
        "atten_db": measure.atten_db(f, gain_db, stop_hz, ripple_hz),
        "edge_khz": measure.edge_hz(f, gain_db, ripple_hz) / 1e3,
        "mask_margin_db": measure.mask_margin_db(f, gain_db, ripple_hz, stop_hz),
        "passband_db": measure.passband_max_db(f, gain_db, ripple_hz),
    }
