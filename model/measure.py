import math

import numpy as np
from scipy.interpolate import CubicSpline

RIPPLE_LIMIT_DB = 1.0
ATTEN_LIMIT_DB = 20.0
HARMONICS = range(2, 10)


def _sweep(f, values, name, complex_values=False, positive=True):
    try:
        f = np.asarray(f, dtype=float)
        values = np.asarray(values, dtype=complex if complex_values else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if f.ndim != 1 or values.shape != f.shape:
        raise ValueError(f"{name}: expected two 1-D arrays of equal length, got {f.shape} and {values.shape}")
    if f.size < 2:
        raise ValueError(f"{name}: needs at least two points, got {f.size}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name}: contains non-finite values")
    if positive and f[0] <= 0.0:
        raise ValueError(f"{name}: frequencies must be positive, first is {f[0]}")
    if np.any(np.diff(f) <= 0.0):
        raise ValueError(f"{name}: abscissa is not strictly increasing")
    return f, values


def _at(f, values, f_at):
    return float(np.interp(math.log(f_at), np.log(f), values))


def _segment(f, values, f_lo, f_hi, name):
    """Samples between f_lo and f_hi, with both ends interpolated in log f."""
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise ValueError(f"{name}: band {f_lo:g} to {f_hi:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    inside = values[(f > f_lo) & (f < f_hi)]
    return np.concatenate([[_at(f, values, f_lo)], inside, [_at(f, values, f_hi)]])


def passband_max_db(f, gain_db, f_hi=7e3):
    f, gain_db = _sweep(f, gain_db, "passband_max_db")
    return float(np.max(_segment(f, gain_db, f[0], f_hi, "passband_max_db")))


def ripple_db(f, gain_db, f_hi=7e3):
    f, gain_db = _sweep(f, gain_db, "ripple_db")
    band = _segment(f, gain_db, f[0], f_hi, "ripple_db")
    return float(np.max(band) - np.min(band))


def atten_db(f, gain_db, f_stop=11e3, f_hi=7e3):
    f, gain_db = _sweep(f, gain_db, "atten_db")
    if f_stop >= f[-1]:
        raise ValueError(f"atten_db: stopband edge {f_stop:g} Hz is not below the last point {f[-1]:g} Hz")
    stop = _segment(f, gain_db, f_stop, f[-1], "atten_db")
    return passband_max_db(f, gain_db, f_hi) - float(np.max(stop))


def edge_hz(f, gain_db, f_hi=7e3):
    """Lowest frequency where the gain falls 1 dB below the passband maximum."""
    f, gain_db = _sweep(f, gain_db, "edge_hz")
    level = passband_max_db(f, gain_db, f_hi) - 1.0
    below = gain_db < level
    if below[0]:
        raise ValueError("edge_hz: first point is already 1 dB below the passband maximum")
    if not np.any(below):
        raise ValueError("edge_hz: gain never falls 1 dB below the passband maximum")

    i = int(np.argmax(below))
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    fraction = (level - gain_db[i - 1]) / (gain_db[i] - gain_db[i - 1])
    return math.exp(x0 + fraction * (x1 - x0))


def mask_margin_db(f, gain_db, f_hi=7e3, f_stop=11e3):
    ripple_margin = RIPPLE_LIMIT_DB - ripple_db(f, gain_db, f_hi)
    atten_margin = atten_db(f, gain_db, f_stop, f_hi) - ATTEN_LIMIT_DB
    return worst([ripple_margin, atten_margin])


def worst(values):
    """Smallest of several margins."""
    try:
        values = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"worst: not numeric ({error})") from None
    if values.ndim != 1 or values.size == 0:
        raise ValueError("worst: no values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"worst: non-finite value in {values.tolist()}")
    return float(np.min(values))


def thd_dbc(t, v, f0, periods, samples_per_period=256):
    """THD (harmonics 2 to 9) over the last whole periods of f0."""
    amplitudes = harmonic_amplitudes(t, v, f0, periods, [1, *HARMONICS], samples_per_period, "thd_dbc")
    if amplitudes[0] <= 0.0:
        raise ValueError("thd_dbc: no fundamental in the record")
    return 10.0 * math.log10(sum(a**2 for a in amplitudes[1:]) / amplitudes[0] ** 2)


def _power_law_integral(f1, f2, s1, s2):
    """Integral of s from f1 to f2 with s a power of f between the two points."""
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1.0) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 * (ratio ** (slope + 1.0) - 1.0) / (slope + 1.0)


def input_noise_uvrms(f, onoise, gain, f_lo=100.0, f_hi=7e3):
    """Output noise over f_lo..f_hi, referred to the input through the passband gain, in uVrms.

    onoise is a density in V/sqrt(Hz) and gain is linear. Each interval is
    integrated as a power law, which is exact for white and 1/f segments.
    """
    f, onoise = _sweep(f, onoise, "input_noise_uvrms")
    if np.any(onoise <= 0.0):
        raise ValueError("input_noise_uvrms: noise density must be positive")
    try:
        gain = float(gain)
    except (TypeError, ValueError):
        raise ValueError(f"input_noise_uvrms: gain is not a number: {gain!r}") from None
    if not (math.isfinite(gain) and gain > 0.0):
        raise ValueError(f"input_noise_uvrms: gain must be positive, got {gain}")
    if not (f[0] <= f_lo < f_hi <= f[-1]):
        raise ValueError(f"input_noise_uvrms: band {f_lo:g} to {f_hi:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")

    log_psd = np.log(onoise**2)
    inside = (f > f_lo) & (f < f_hi)
    points = np.concatenate([[f_lo], f[inside], [f_hi]])
    psd = np.exp(np.interp(np.log(points), np.log(f), log_psd))

    total = sum(_power_law_integral(points[i], points[i + 1], psd[i], psd[i + 1])
                for i in range(len(points) - 1))
    return math.sqrt(total) / gain * 1e6


def phase_margin_deg(f, loop):
    """Phase margin of loop gain L (closed loop 1 / (1 + L)) at its first unity crossing."""
    f, loop = _sweep(f, loop, "phase_margin_deg", complex_values=True)
    magnitude = np.abs(loop)
    if np.any(magnitude <= 0.0):
        raise ValueError("phase_margin_deg: loop gain is zero at some point")
    if magnitude[0] < 1.0:
        raise ValueError(f"phase_margin_deg: loop gain {magnitude[0]:.3g} is below 1 at the first point")
    below = magnitude < 1.0
    if not np.any(below):
        raise ValueError("phase_margin_deg: loop gain never falls below 1")

    i = int(np.argmax(below))
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    m0, m1 = math.log(magnitude[i - 1]), math.log(magnitude[i])
    fraction = m0 / (m0 - m1)
    phase = np.unwrap(np.angle(loop))
    phase_at = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return 180.0 + math.degrees(phase_at)


def gain_at_db(f, gain_db, f_at):
    """Gain of a sweep at one frequency, interpolated in log f."""
    f, gain_db = _sweep(f, gain_db, "gain_at_db")
    try:
        f_at = float(f_at)
    except (TypeError, ValueError):
        raise ValueError(f"gain_at_db: frequency is not a number: {f_at!r}") from None
    if not f[0] <= f_at <= f[-1]:
        raise ValueError(f"gain_at_db: {f_at:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    return _at(f, gain_db, f_at)


def harmonic_amplitudes(t, v, f0, periods, orders, samples_per_period=256, name="harmonic_amplitudes"):
    """Peak amplitudes of the given harmonics of f0 over the last whole periods of a transient.

    The record is resampled on a uniform grid with a cubic spline, because
    transient time points are not uniform, and the DFT then spans whole periods
    so no window is needed.
    """
    t, v = _sweep(t, v, name, positive=False)
    try:
        f0 = float(f0)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: fundamental is not a number: {f0!r}") from None
    if not (math.isfinite(f0) and f0 > 0.0):
        raise ValueError(f"{name}: fundamental must be positive, got {f0}")
    if not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"{name}: periods must be a positive whole number, got {periods}")
    orders = list(orders)
    if not orders or not all(isinstance(order, (int, np.integer)) and order >= 1 for order in orders):
        raise ValueError(f"{name}: orders must be whole numbers from 1, got {orders}")
    if samples_per_period <= 2 * max(orders):
        raise ValueError(f"{name}: {samples_per_period} samples per period cannot resolve harmonic {max(orders)}")

    periods = int(periods)
    span = periods / f0
    start = t[-1] - span
    if start < t[0] - 1e-9 * span:
        held = math.floor((t[-1] - t[0]) * f0 + 1e-9)
        raise ValueError(f"{name}: record holds {held} whole periods, {periods} asked")

    first = max(int(np.searchsorted(t, start)) - 3, 0)
    count = periods * samples_per_period
    uniform = start + np.arange(count) * (span / count)
    samples = CubicSpline(t[first:], v[first:])(uniform)
    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / count
    return [float(spectrum[order * periods]) for order in orders]


def tone_gain_db(t, vout, vin, f0, t_end, periods):
    """Gain of one tone of a sequence, from its fundamental over the last whole periods before t_end."""
    t, vout = _sweep(t, vout, "tone_gain_db", positive=False)
    _, vin = _sweep(t, vin, "tone_gain_db", positive=False)
    try:
        t_end = float(t_end)
    except (TypeError, ValueError):
        raise ValueError(f"tone_gain_db: end time is not a number: {t_end!r}") from None
    if not t[0] < t_end <= t[-1] * (1 + 1e-9):
        raise ValueError(f"tone_gain_db: end {t_end:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    kept = t <= t_end * (1 + 1e-9)
    (output,) = harmonic_amplitudes(t[kept], vout[kept], f0, periods, (1,), name="tone_gain_db")
    (source,) = harmonic_amplitudes(t[kept], vin[kept], f0, periods, (1,), name="tone_gain_db")
    if not (output > 0.0 and source > 0.0):
        raise ValueError(f"tone_gain_db: no tone at {f0:g} Hz in the record")
    return 20.0 * math.log10(output / source)


def spread_db(gains_db):
    """Largest gain less smallest."""
    try:
        values = np.asarray(list(gains_db), dtype=float)
    except (TypeError, ValueError):
        raise ValueError("spread_db: gains are not numeric") from None
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError(f"spread_db: needs two or more finite gains, got {values.tolist()}")
    return float(np.max(values) - np.min(values))


def highest_rate_hz(rates, margins_db, floor_db):
    """Rate where the margin falls through floor_db, interpolated in log rate between the tested rates."""
    try:
        rates = np.asarray(list(rates), dtype=float)
        margins_db = np.asarray(list(margins_db), dtype=float)
    except (TypeError, ValueError):
        raise ValueError("highest_rate_hz: rates or margins are not numeric") from None
    if rates.size < 2 or rates.shape != margins_db.shape:
        raise ValueError(f"highest_rate_hz: needs two or more rates, each with one margin")
    if not (np.all(np.isfinite(rates)) and np.all(np.isfinite(margins_db)) and np.all(rates > 0)):
        raise ValueError("highest_rate_hz: rates must be positive and margins finite")
    order = np.argsort(rates)
    rates, margins_db = rates[order], margins_db[order]
    if margins_db[0] < floor_db:
        raise ValueError(f"highest_rate_hz: the lowest rate {rates[0]:g} already leaves {margins_db[0]:.3f} dB")
    below = np.nonzero(margins_db < floor_db)[0]
    if below.size == 0:
        raise ValueError(f"highest_rate_hz: every rate up to {rates[-1]:g} keeps {floor_db:g} dB, none bounds it")
    high = int(below[0])
    low = high - 1
    share = (margins_db[low] - floor_db) / (margins_db[low] - margins_db[high])
    return float(np.exp(np.log(rates[low]) + share * (np.log(rates[high]) - np.log(rates[low]))))


def settling(t, v, edges, f0, periods, tolerance):
    """Recovery and step at each edge of a record, as (seconds, settled after less settled before) pairs.

    The recovery runs from the edge until v stays within tolerance of its
    settled value up to the next edge. The settled value of an interval is
    the mean of v over its last whole periods of f0, so a tone riding on v
    drops out. A record that is not settled over that window, before the
    first edge as after every other, raises ValueError.
    """
    t, v = _sweep(t, v, "settling", positive=False)
    try:
        edges = np.asarray(list(edges), dtype=float)
        f0, tolerance = float(f0), float(tolerance)
    except (TypeError, ValueError) as error:
        raise ValueError(f"settling: edges, tone or tolerance not numeric ({error})") from None
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError(f"settling: needs one or more finite edge times, got {edges.tolist()}")
    if not (math.isfinite(f0) and f0 > 0.0 and math.isfinite(tolerance) and tolerance > 0.0):
        raise ValueError(f"settling: tone {f0} Hz and tolerance {tolerance} must be positive")
    if not isinstance(periods, (int, np.integer)) or periods < 1:
        raise ValueError(f"settling: periods must be a positive whole number, got {periods}")

    window = periods / f0
    bounds = np.concatenate([[t[0]], edges, [t[-1]]])
    if np.any(np.diff(bounds) <= window):
        raise ValueError(f"settling: edges at {edges.tolist()} leave an interval of the record from "
                         f"{t[0]:g} to {t[-1]:g} s no longer than the {window:g} s window")

    found, settled = [], []
    for index, (start, end) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = (t > start) & (t < end)
        times = np.concatenate([[start], t[inside], [end]])
        values = np.interp(times, t, v)

        # mean over the window by the trapezoid rule, from its start interpolated
        span = np.concatenate([[end - window], times[times >= end - window]])
        level = np.interp(span, t, v)
        settled.append(float(np.sum((level[1:] + level[:-1]) * np.diff(span)) / (2.0 * window)))

        # last exit from the tolerance band, interpolated
        error = np.abs(values - settled[-1])
        away = np.flatnonzero(error > tolerance)
        if away.size == 0:
            recovery = 0.0
        elif away[-1] == times.size - 1:
            raise ValueError(f"settling: {error[-1]:.4g} from the settled value at {end:g} s, "
                             f"never within {tolerance:g} after {start:g} s")
        else:
            last = int(away[-1])
            share = (error[last] - tolerance) / (error[last] - error[last + 1])
            recovery = times[last] + share * (times[last + 1] - times[last]) - start
        if recovery > end - window - start:
            raise ValueError(f"settling: within {tolerance:g} only {recovery:g} s after {start:g} s, "
                             f"inside the {window:g} s window of its settled value")
        if index > 0:
            found.append((recovery, settled[index] - settled[index - 1]))
    return found
