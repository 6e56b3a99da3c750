import math

import numpy as np
from scipy import optimize, signal, special

ORDER = 3
RIPPLE_DB = 0.7
STOP_RATIO = 1.48
F_RIPPLE = 7.22e3
G_UNIT = 1.0e-6
G_GYRATION = 1.5e-6
INPUT_RATIO = 0.7
BOLTZMANN = 1.380649e-23

TRANSCONDUCTANCES = ("G_in", "G_src", "G_load", "g_a1", "g_a2", "g_b1", "g_b2")
OUTPUT_CONDUCTANCES = ("go_in", "go_mid", "go_out")
CAPACITANCES = ("C_in", "C_mid", "C_out", "C2")
ELEMENTS = TRANSCONDUCTANCES + OUTPUT_CONDUCTANCES + CAPACITANCES
NODES = ("in", "mid", "out")

# ladder node that each transconductor's output current enters, and the node that drives its input
OUTPUT_NODES = {"G_in": "in", "G_src": "in", "g_a1": "in", "g_a2": "mid", "g_b2": "mid", "g_b1": "out",
                "G_load": "out"}
INPUT_NODES = {"G_in": None, "G_src": "in", "g_a1": "mid", "g_a2": "in", "g_b2": "out", "g_b1": "mid",
               "G_load": "out"}


def stopband_attenuation_db(order=ORDER, ripple_db=RIPPLE_DB, stop_ratio=STOP_RATIO):
    """Minimum stopband attenuation that the elliptic degree equation allows."""
    m = (1.0 / stop_ratio) ** 2
    target = order * special.ellipk(1.0 - m) / special.ellipk(m)

    def degree_error(m1):
        return special.ellipk(1.0 - m1) / special.ellipk(m1) - target

    m1 = optimize.brentq(degree_error, 1e-15, 1.0 - 1e-15, xtol=1e-300, rtol=1e-15)
    eps_p2 = 10.0 ** (ripple_db / 10.0) - 1.0
    return 10.0 * math.log10(1.0 + eps_p2 / m1)


def elliptic_prototype(order=ORDER, ripple_db=RIPPLE_DB, stop_ratio=STOP_RATIO):
    """Zeros, poles and gain of the elliptic low-pass, ripple edge at 1 rad/s, DC gain 1."""
    rs = stopband_attenuation_db(order, ripple_db, stop_ratio)
    return signal.ellipap(order, ripple_db, rs)


def ladder_polynomials(c1, l2, c2):
    """Numerator and denominator of V_out / V_source for the doubly terminated pi ladder.

    Unit terminations, shunt C1 at both ends, L2 parallel C2 in series:
    H(s) = (1 + L2 C2 s^2) / ((C1 s + 1) ((C1 + 2 C2) L2 s^2 + L2 s + 2)).
    """
    numerator = np.array([l2 * c2, 0.0, 1.0])
    denominator = np.polymul([c1, 1.0], [(c1 + 2.0 * c2) * l2, l2, 2.0])
    return numerator, denominator


def prototype_elements():
    """Normalized C1 (= C3), L2 and C2 that realize half the elliptic response."""
    zeros, poles, gain = elliptic_prototype()
    target_num = 0.5 * gain * np.real(np.poly(zeros))
    target_den = np.real(np.poly(poles))

    def mismatch(x):
        num, den = ladder_polynomials(*x)
        return np.concatenate([num / den[0] - target_num, den / den[0] - target_den])

    fit = optimize.least_squares(mismatch, [1.0, 1.0, 0.5], bounds=(1e-3, 10.0),
                                 xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if np.max(np.abs(fit.fun)) > 1e-9:
        raise RuntimeError(f"ladder does not match the elliptic response (residual {np.max(np.abs(fit.fun)):.3g})")
    c1, l2, c2 = fit.x
    return {"C1": float(c1), "L2": float(l2), "C2": float(c2)}


def ideal_elements(f_ripple=F_RIPPLE, G=G_UNIT, g=G_GYRATION, input_ratio=INPUT_RATIO):
    """Element set of the gm-C ladder with exact values and no output conductance (S, F)."""
    proto = prototype_elements()
    omega_p = 2.0 * math.pi * f_ripple
    return {
        "G_in": input_ratio * G,
        "G_src": G,
        "G_load": G,
        "g_a1": g,
        "g_a2": g,
        "g_b1": g,
        "g_b2": g,
        "go_in": 0.0,
        "go_mid": 0.0,
        "go_out": 0.0,
        "C_in": proto["C1"] * G / omega_p,
        "C_mid": proto["L2"] * g**2 / (G * omega_p),
        "C_out": proto["C1"] * G / omega_p,
        "C2": proto["C2"] * G / omega_p,
    }


def measured_elements(values):
    """Element set from measured values. Every element must be given (S, F, differential)."""
    missing = [name for name in ELEMENTS if name not in values]
    unknown = [name for name in values if name not in ELEMENTS]
    if missing or unknown:
        raise ValueError(f"element set: missing {missing}, unknown {unknown}")

    elements = {}
    for name in ELEMENTS:
        value = float(values[name])
        if not math.isfinite(value):
            raise ValueError(f"element {name} is not finite: {value}")
        if name in OUTPUT_CONDUCTANCES:
            if value < 0.0:
                raise ValueError(f"output conductance {name} is negative: {value}")
        elif value <= 0.0:
            raise ValueError(f"element {name} must be positive: {value}")
        elements[name] = value
    return elements


def node_matrices(elements):
    """Capacitance matrix, conductance matrix and input vector: M dv/dt = -K v + b u."""
    e = elements
    capacitance = np.array([
        [e["C_in"] + e["C2"], 0.0, -e["C2"]],
        [0.0, e["C_mid"], 0.0],
        [-e["C2"], 0.0, e["C_out"] + e["C2"]],
    ])
    conductance = np.array([
        [e["G_src"] + e["go_in"], e["g_a1"], 0.0],
        [-e["g_a2"], e["go_mid"], e["g_b2"]],
        [0.0, -e["g_b1"], e["G_load"] + e["go_out"]],
    ])
    drive = np.array([e["G_in"], 0.0, 0.0])
    return capacitance, conductance, drive


def state_space(elements):
    """A, B, C, D with states (v_in, v_mid, v_out), input u and output v_out."""
    capacitance, conductance, drive = node_matrices(elements)
    inverse = np.linalg.inv(capacitance)
    a = -inverse @ conductance
    b = (inverse @ drive).reshape(3, 1)
    c = np.array([[0.0, 0.0, 1.0]])
    d = np.zeros((1, 1))
    return a, b, c, d


def node_transimpedance(elements, f):
    """Transfer from a current into each node to v_out (ohm), shape (len(f), 3)."""
    capacitance, conductance, _ = node_matrices(elements)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    system = s[:, None, None] * capacitance + conductance
    # take the out row, not the column, because mismatch makes the matrix asymmetric
    return np.linalg.inv(system)[:, 2, :]


def response(elements, f):
    """Complex gain v_out / u at frequencies f (Hz)."""
    _, _, drive = node_matrices(elements)
    return node_transimpedance(elements, f) @ drive


def node_noise_currents(elements, noise_factor=1.5, temperature=300.15):
    """White noise current density at each node (A/sqrt(Hz)), 4 k T F Gm summed per node."""
    at_node = {node: 0.0 for node in NODES}
    for name, node in OUTPUT_NODES.items():
        at_node[node] += elements[name]
    return {node: math.sqrt(4.0 * BOLTZMANN * temperature * noise_factor * gm)
            for node, gm in at_node.items()}


def output_noise(elements, f, node_currents):
    """Output noise density (V/sqrt(Hz)) from node current densities, scalars or arrays over f."""
    unknown = [node for node in node_currents if node not in NODES]
    if unknown:
        raise ValueError(f"unknown noise nodes {unknown}, expected {NODES}")

    transfer = np.abs(node_transimpedance(elements, f)) ** 2
    power = np.zeros(len(transfer))
    for index, node in enumerate(NODES):
        current = np.asarray(node_currents.get(node, 0.0), dtype=float)
        power += transfer[:, index] * current**2
    return np.sqrt(power)


def measured_noise_currents(noise, f):
    """Node current densities (A/sqrt(Hz)) over f from each transconductor's white (A2/Hz) and flicker (A2) parts."""
    missing = [name for name in TRANSCONDUCTANCES if name not in noise]
    unknown = [name for name in noise if name not in TRANSCONDUCTANCES]
    if missing or unknown:
        raise ValueError(f"noise currents: missing {missing}, unknown {unknown}")
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0.0):
        raise ValueError("noise currents: frequencies must be positive")

    power = {node: np.zeros_like(f) for node in NODES}
    for name in TRANSCONDUCTANCES:
        white, flicker = float(noise[name]["white"]), float(noise[name]["flicker"])
        if not (math.isfinite(white) and math.isfinite(flicker)) or white < 0.0 or flicker < 0.0:
            raise ValueError(f"noise of {name} must be finite and not negative: {white}, {flicker}")
        power[OUTPUT_NODES[name]] += white + flicker / f
    return {node: np.sqrt(value) for node, value in power.items()}


def source_noise(elements, f, ohms, temperature):
    """Output noise density (V/sqrt(Hz)) of the source resistance's thermal noise."""
    return np.abs(response(elements, f)) * math.sqrt(4.0 * BOLTZMANN * temperature * ohms)
