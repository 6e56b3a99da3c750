import bisect
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline

from . import ladder, measure

MIN_POINTS = 9

# voltage at the input of each transconductor, u for the filter's input
DRIVEN_BY = {name: f"v_{node}" if node else "u" for name, node in ladder.INPUT_NODES.items()}


def shaped_curve(name, gm, curve):
    """Spline of one DC transfer curve, zero at v = 0 with slope gm there."""
    try:
        v = np.asarray(curve["v"], dtype=float)
        i = np.asarray(curve["i"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"curve {name}: needs numeric arrays v and i ({error})") from None
    if v.ndim != 1 or i.shape != v.shape:
        raise ValueError(f"curve {name}: v and i must be 1-D and of equal length, got {v.shape} and {i.shape}")
    if v.size < MIN_POINTS:
        raise ValueError(f"curve {name}: needs at least {MIN_POINTS} points, got {v.size}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError(f"curve {name}: contains non-finite values")
    if np.any(np.diff(v) <= 0.0):
        raise ValueError(f"curve {name}: v is not strictly increasing")
    if not v[0] < 0.0 < v[-1]:
        raise ValueError(f"curve {name}: v = 0 is outside the curve ({v[0]:g} to {v[-1]:g} V)")

    # the offset is a DC term, so it is dropped and the curve passes through zero
    spline = CubicSpline(v, i)
    offset = float(spline(0.0))
    slope = float(spline(0.0, 1))
    if not slope > 0.0:
        raise ValueError(f"curve {name}: slope at v = 0 is {slope:.4g} S, must be positive")
    return CubicSpline(v, (i - offset) * (gm / slope))


def evaluator(spline):
    """Scalar evaluation of a cubic spline, extrapolated with its end pieces."""
    knots = spline.x.tolist()
    pieces = spline.c.T.tolist()
    last = len(pieces) - 1

    def at(v):
        k = min(max(bisect.bisect_right(knots, v) - 1, 0), last)
        d = v - knots[k]
        c3, c2, c1, c0 = pieces[k]
        return ((c3 * d + c2) * d + c1) * d + c0

    return at


def shaped_curves(elements, curves):
    """Shaped spline of every transconductor, keyed by element name."""
    missing = [name for name in ladder.TRANSCONDUCTANCES if name not in curves]
    unknown = [name for name in curves if name not in ladder.TRANSCONDUCTANCES]
    if missing or unknown:
        raise ValueError(f"curves: missing {missing}, unknown {unknown}")
    return {name: shaped_curve(name, elements[name], curves[name]) for name in ladder.TRANSCONDUCTANCES}


def node_currents(elements, current, u, v):
    """Net current into each node (A), with current[name](voltage) the transconductor output."""
    v_in, v_mid, v_out = v
    return np.array([
        current["G_in"](u) - current["G_src"](v_in) - current["g_a1"](v_mid) - elements["go_in"] * v_in,
        current["g_a2"](v_in) - current["g_b2"](v_out) - elements["go_mid"] * v_mid,
        current["g_b1"](v_mid) - current["G_load"](v_out) - elements["go_out"] * v_out,
    ])


def transient(elements, curves, frequency, peak, settling_periods, measured_periods, samples_per_period=256):
    """Ladder response to u = peak sin(2 pi f t) from a zero state, on a uniform grid.

    Returns a dict of arrays: time, u, v_in, v_mid, v_out.
    """
    if not (math.isfinite(frequency) and frequency > 0.0):
        raise ValueError(f"transient: frequency must be positive, got {frequency}")
    if not (isinstance(settling_periods, int) and settling_periods >= 0
            and isinstance(measured_periods, int) and measured_periods >= 1):
        raise ValueError(f"transient: periods must be whole numbers, got {settling_periods} and {measured_periods}")

    splines = shaped_curves(elements, curves)
    capacitance, _, _ = ladder.node_matrices(elements)
    inverse = np.linalg.inv(capacitance)
    omega = 2.0 * math.pi * frequency
    period = 1.0 / frequency

    # a scipy spline call costs about 10 us on a scalar and the solver calls each curve some
    # thousand times per period, so the right-hand side evaluates the pieces itself
    current = {name: evaluator(spline) for name, spline in splines.items()}
    ranges = {name: (float(spline.x[0]), float(spline.x[-1])) for name, spline in splines.items()}

    def derivative(t, v):
        return inverse @ node_currents(elements, current, peak * math.sin(omega * t), v)

    def margins(t, v):
        at = {"u": peak * math.sin(omega * t), "v_in": v[0], "v_mid": v[1], "v_out": v[2]}
        return {name: (at[node], min(at[node] - ranges[name][0], ranges[name][1] - at[node]))
                for name, node in DRIVEN_BY.items()}

    # the range is checked at accepted steps only, because Newton iterates may stray beyond it
    def inside(t, v):
        return min(margin for _, margin in margins(t, v).values())

    inside.terminal = True
    inside.direction = -1.0

    count = (settling_periods + measured_periods) * samples_per_period
    time = np.arange(count + 1) * (period / samples_per_period)
    solution = solve_ivp(derivative, (0.0, time[-1]), np.zeros(3), method="Radau", t_eval=time,
                         events=inside, rtol=1e-8, atol=1e-12, max_step=period / 32.0)

    if solution.status == 1:
        t_left = float(solution.t_events[0][0])
        at = margins(t_left, solution.y_events[0][0])
        name = min(at, key=lambda name: at[name][1])
        lo, hi = ranges[name]
        raise ValueError(f"{name}: input {DRIVEN_BY[name]} reached {at[name][0]:.4g} V at {t_left * 1e3:.4g} ms, "
                         f"the end of its curve's range {lo:.4g} to {hi:.4g} V")
    if solution.status != 0:
        raise RuntimeError(f"transient at {frequency:g} Hz, {peak:g} V peak: {solution.message}")

    v_in, v_mid, v_out = solution.y
    return {"time": time, "u": peak * np.sin(omega * time), "v_in": v_in, "v_mid": v_mid, "v_out": v_out}


def tone_figures(record, frequency, peak, periods):
    """Gain (dB), HD2, HD3 and THD (dBc) of v_out and the peak of v_mid (V) over the last periods."""
    time, v_out = record["time"], record["v_out"]
    samples = round(1.0 / (frequency * (time[1] - time[0])))
    fundamental, second, third = measure.harmonic_amplitudes(time, v_out, frequency, periods, [1, 2, 3], samples)
    if fundamental <= 0.0:
        raise ValueError("tone_figures: no fundamental at the output")

    last = time >= time[-1] - periods / frequency * (1.0 + 1e-9)
    return {
        "gain_db": 20.0 * math.log10(fundamental / peak),
        "hd2_dbc": 20.0 * math.log10(second / fundamental),
        "hd3_dbc": 20.0 * math.log10(third / fundamental),
        "thd_dbc": measure.thd_dbc(time, v_out, frequency, periods, samples),
        "mid_peak": float(np.max(np.abs(record["v_mid"][last]))),
    }
