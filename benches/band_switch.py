import numpy as np

from corner import Corner, report, simulate
from netlists import band_pins, require_extracted_core
from wholefilter import MID_CODE, filter_top
from model import measure, spice

TONE_HZ = 1e3
PEAK_V = 0.1
EDGE_S = 100e-9
TOLERANCE_V = 5e-3
PERIODS = 1
STEP_S = 10e-6

# band0 up and down, then band1 up and down, each edge on a zero crossing of the tone
EVENTS = (("band0", "rise"), ("band0", "fall"), ("band1", "rise"), ("band1", "fall"))
# every edge leaves 0.5 ms to settle and then one tone period for the settled value; settling() stops
# the bench when the common mode is not within the tolerance by then. The run starts from the
# operating point, so the first edge needs only that much after the tone starts.
FIRST_EDGE_S = 1.5e-3
SPACING_S = 1.5e-3
STOP_S = FIRST_EDGE_S + len(EVENTS) * SPACING_S


def band_sources(vdd):
    """pwl sources of band0 and band1, rail to rail, and the mid-swing time of every edge in EVENTS order."""
    lines, edges = [], []
    for bit in ("band0", "band1"):
        points = [(0.0, 0.0)]
        for index, (name, direction) in enumerate(EVENTS):
            if name != bit:
                continue
            start = FIRST_EDGE_S + index * SPACING_S
            low, high = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
            points += [(start, low), (start + EDGE_S, high)]
            edges.append((index, start + EDGE_S / 2))
        lines.append(f"v{bit} {bit} 0 pwl(" + " ".join(f"{time:.9g} {level:g}" for time, level in points) + ")")
    return "\n".join(lines), [time for _, time in sorted(edges)]


def switching_top(vdd):
    """The whole filter at the mid code with the tone running and its band pins on the pwl sources."""
    half = PEAK_V / 2
    top = filter_top(MID_CODE, plus=f"sin(0 {half:g} {TONE_HZ:g})", minus=f"sin(0 {-half:g} {TONE_HZ:g})", band=0)
    tied = f"{band_pins(0)} patgyr"
    if top.count(tied) != 1:
        raise RuntimeError(f"the filter top holds {top.count(tied)} patgyr instances with band pins '{tied}'")
    sources, edges = band_sources(vdd)
    return top.replace(tied, "band0 band1 patgyr") + sources + "\n", edges


def record_control():
    """The transient from the operating point, writing the output common mode and the band pins."""
    return f"""
.control
tran {STEP_S:g} {STOP_S:.9g} 0 {STEP_S:g}
let common_mode = (v(outp) + v(outn)) / 2
let band0 = v(band0)
let band1 = v(band1)
wrdata band_switch.dat common_mode band0 band1
.endc
"""


def edge_times(time, band0, band1, vdd):
    """Times at which band0 and band1 cross half the supply, in EVENTS order, checked against EVENTS."""
    found = []
    for name, level in (("band0", band0), ("band1", band1)):
        time, level = measure._sweep(time, level, "edge_times", positive=False)
        high = level > vdd / 2
        for index in np.flatnonzero(high[1:] != high[:-1]):
            share = (vdd / 2 - level[index]) / (level[index + 1] - level[index])
            moment = time[index] + share * (time[index + 1] - time[index])
            found.append((moment, name, "rise" if high[index + 1] else "fall"))
    found.sort()
    if [(name, direction) for _, name, direction in found] != list(EVENTS):
        raise ValueError(f"band pins switch as {[entry[1:] for entry in found]}, expected {list(EVENTS)}")
    return [moment for moment, _, _ in found]


def recovery_figures(time, common_mode, edges):
    """Recovery and common-mode step of every edge, and the worst recovery."""
    settled = measure.settling(time, common_mode, edges, TONE_HZ, PERIODS, TOLERANCE_V)
    if len(settled) != len(EVENTS):
        raise ValueError(f"{len(settled)} edges measured, expected {len(EVENTS)}")
    figures = {}
    for (name, direction), (recovery, step) in zip(EVENTS, settled):
        figures[f"recovery_{name}_{direction}_us"] = recovery * 1e6
        figures[f"step_{name}_{direction}_mv"] = step * 1e3
    figures["recovery_us"] = max(recovery for recovery, _ in settled) * 1e6
    return figures


def main():
    corner = Corner()
    require_extracted_core(corner)
    top, planned = switching_top(corner.vdd)
    body = top + record_control()
    simulate(corner, "band_switch", f"patgyr band switching at code {MID_CODE} with a 1 kHz tone", body)
    data = spice.read_wrdata(corner.folder / "band_switch.dat", ["common_mode", "band0", "band1"])
    edges = edge_times(data["time"], data["band0"], data["band1"], corner.vdd)
    if not np.allclose(edges, planned, rtol=0.0, atol=EDGE_S):
        raise RuntimeError(f"band edges at {edges}, planned at {planned}")

    # recovery counts from the start of each edge, because the outputs move before the pins reach mid-swing
    starts = [edge - EDGE_S / 2 for edge in edges]
    report(recovery_figures(data["time"], data["common_mode"], starts))


if __name__ == "__main__":
    main()
