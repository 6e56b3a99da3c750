import json
import math

import numpy as np

from corner import simulate
from netlists import BAND_LINES, band_bits, band_sources, gm_lengths, mim_instances, mim_sizes, wire_instances
from wholefilter import CODES, LOAD_FARADS, MID_CODE

from model import ladder, spice


# gm instances: name in the filter, trim or bias output, element of the model
INSTANCES = (
    ("gm_in", "g_in", "c_in", "G_in"),
    ("gm_src", "g_src", "c_src", "G_src"),
    ("gm_load", "g_load", "c_load", "G_load"),
    ("gyr_a_back", "g_a1", "c_a1", "g_a1"),
    ("gyr_a_fwd", "g_a2", "c_a2", "g_a2"),
    ("gyr_b_back", "g_b1", "c_b1", "g_b1"),
    ("gyr_b_fwd", "g_b2", "c_b2", "g_b2"),
)


# node of each gm's input and output in the ladder
INPUT_NODE = {instance: ladder.INPUT_NODES[element] for instance, _, _, element in INSTANCES}
OUTPUT_NODE = {instance: ladder.OUTPUT_NODES[element] for instance, _, _, element in INSTANCES}

# block noise sweep, and the worst relative error allowed of its white plus 1/f fit
NOISE_BAND_HZ = (1.0, 100e3)
NOISE_FIT_ERROR = 0.15


def sizing(instance):
    """Which gm sizing an instance uses: input, gyrator or unit."""
    return "input" if instance == "gm_in" else "gyrator" if instance.startswith("gyr") else "unit"


def block_netlist(copies=1, band=0):
    """Every gm of the filter with its cmfb on its own bias or trim leg, in copies sets.

    Each set has its own bias and trim cell, as one filter has. Inputs sit at
    vcm plus half of vdiff each, with an AC source in series; the outputs are
    held together by vo_*, whose current is the differential output current.
    Instance keys are the filter's names, with the set number appended when
    there is more than one set.
    """
    lrd = gm_lengths()
    lrd["input"] = lrd.pop("in")
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "ecm cm 0 vcm 0 1",
             f".param ain=1 aout=0 code=16 band={band}",
             band_sources(),
             "vdiff diff 0 dc 0",
             "ehalfp halfp cm diff 0 0.5",
             "ehalfn halfn cm diff 0 -0.5"]
    for bit in range(5):
        lines.append(f"vtr{bit} tr{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}")
    keys = []
    for copy in range(copies):
        tag = f"_{copy}" if copies > 1 else ""
        vcm = f"vcm{tag}" if copy else "vcm"

        def leg(name):
            return f"{name}{tag}"

        # the first set's vcm feeds every cmfb, the other sets' vcm outputs stay unloaded
        lines += [f"xbias{tag} vdd {vcm} {leg('iref')} {leg('g_in')} {leg('c_in')} vdd vss bias",
                  f"xtrim{tag} tr0 tr1 tr2 tr3 tr4 {leg('iref')} "
                  + " ".join(leg(name) for name in ("g_src", "g_load", "g_a1", "g_a2", "g_b1", "g_b2",
                                                     "c_src", "c_load", "c_a1", "c_a2", "c_b1", "c_b2"))
                  + f" band0 band1 {leg('trim_band0_n')} {leg('trim_band1_n')} vdd vss trim"]
        for instance, gm_bias, cm_bias, _ in INSTANCES:
            key = f"{instance}{tag}"
            keys.append(key)
            lines += [
                f"vip_{key} ip_{key} halfp dc 0 ac {{ain/2}}",
                f"vin_{key} in_{key} halfn dc 0 ac {{-ain/2}}",
                f"xg_{key} ip_{key} in_{key} op_{key} on_{key} cmc_{key} {leg(gm_bias)} vcm {BAND_LINES} vdd vss gm"
                f" {lrd[sizing(instance)]}",
                f"xc_{key} op_{key} on_{key} vcm cmc_{key} {leg(cm_bias)} {BAND_LINES} vdd vss cmfb",
                f"vo_{key} op_{key} on_{key} dc 0 ac {{aout}}",
            ]
    return lines, keys


def code_steps(code):
    return [f"alterparam code={code}", "reset"]


def characterise(corner, codes, name="block", band=0):
    """Per-instance transconductance, output admittance and input admittance at 1 kHz for each code.

    The input run drives every gm input with 1 V differential against a short
    at the outputs; the output run drives every output pair with 1 V against
    inputs held at vcm. MIMs are measured beside them at the same corner.
    """
    band_bits(band)
    lines, keys = block_netlist(band=band)
    for index, (width, length) in enumerate(mim_sizes()):
        lines += [f"vmim{index} mim{index} 0 dc 0 ac {{aout}}", f"xmim{index} mim{index} 0 cap_cmim w={width}u l={length}u"]

    vectors = [f"i(vo_{key})" for key in keys]
    vectors += [f"i(vip_{key})" for key in keys]
    vectors += [f"i(vmim{index})" for index in range(len(mim_sizes()))]
    # sources are altered in place, because a reset per run parses the whole netlist again
    control = [".control"]
    for code in codes:
        control += [f"alter vtr{bit} dc = {corner.vdd if code >> bit & 1 else 0:g}" for bit in range(5)]
        for run, (ain, aout) in (("gm", (1, 0)), ("out", (0, 1))):
            for key in keys:
                control += [f"alter @vip_{key}[acmag] = {ain / 2:g}", f"alter @vin_{key}[acmag] = {-ain / 2:g}",
                            f"alter @vo_{key}[acmag] = {aout:g}"]
            control += [f"alter @vmim{index}[acmag] = {aout:g}" for index in range(len(mim_sizes()))]
            # every plot kept costs about 100 MB with the band sections, so each goes once written
            control += ["ac lin 1 1k 1k", f"wrdata {name}_{run}_{code}.dat {' '.join(vectors)}", "destroy all"]
    control.append(".endc")
    body = "\n".join(lines + control)

    simulate(corner, name, f"patgyr block characterisation, band code {band}", body, filter_cells=False)
    omega = 2 * math.pi * 1e3
    mims = {}
    results = {}
    for code in codes:
        gm_run = spice.read_wrdata(corner.folder / f"{name}_gm_{code}.dat", vectors)
        out_run = spice.read_wrdata(corner.folder / f"{name}_out_{code}.dat", vectors)
        results[code] = admittances(keys, gm_run, out_run, omega)
        for index, size in enumerate(mim_sizes()):
            mims[size] = float(np.imag(-out_run[f"i(vmim{index})"][0])) / omega
    return results, mims


def admittances(keys, gm_run, out_run, omega):
    """gm, output conductance and capacitances of each instance from the two AC runs."""
    entry = {}
    for key in keys:
        entry[key] = {
            "gm": float(np.real(gm_run[f"i(vo_{key})"][0])),
            "g_out": float(np.real(-out_run[f"i(vo_{key})"][0])),
            "c_out": float(np.imag(-out_run[f"i(vo_{key})"][0])) / omega,
            "c_in": float(np.imag(-gm_run[f"i(vip_{key})"][0])) / omega,
        }
    return entry


def noise_currents(corner, code, name="block_noise", band=0):
    """White and flicker parts of each gm's differential output noise current at one code.

    A current-controlled source turns the current in vo_* into 1 V per uA, so
    .noise reads the output current density of every instance in turn.
    """
    lines, keys = block_netlist(band=band)
    lines += [f"hnoise_{key} noise_{key} 0 vo_{key} 1meg" for key in keys]
    control = [".control", *code_steps(code)]
    for key in keys:
        control += [f"noise v(noise_{key}) vip_{key} dec 10 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
                    "setplot previous", f"wrdata {name}_{key}.dat onoise_spectrum", "destroy all"]
    control.append(".endc")
    simulate(corner, name, "patgyr block noise", "\n".join(lines + control), filter_cells=False)

    found = {}
    for key in keys:
        data = spice.read_wrdata(corner.folder / f"{name}_{key}.dat", ["onoise_spectrum"])
        found[key] = noise_fit(data["frequency"], (data["onoise_spectrum"] / 1e6) ** 2, key)
    return found


def noise_fit(f, psd, key):
    """white (A2/Hz) and flicker coefficient (A2) of psd = white + flicker / f, fitted in relative error."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(f) < 4 or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise RuntimeError(f"noise of {key}: spectrum missing or not positive")
    basis = np.column_stack([np.ones_like(f), 1 / f]) / psd[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    fitted = white + flicker / f
    error = float(np.max(np.abs(fitted / psd - 1)))
    if white <= 0 or flicker < 0 or error > NOISE_FIT_ERROR:
        raise RuntimeError(f"noise of {key}: white plus 1/f does not fit the spectrum "
                           f"(white {white:.3g}, flicker {flicker:.3g}, worst error {error:.1%})")
    return {"white": float(white), "flicker": float(flicker), "fit_error": error}


def transfer_curves(corner, code, name="block_curves", span_v=0.6, step_v=0.005, band=0):
    """DC output current of each gm against its differential input, cmfb closed, at one code."""
    lines, keys = block_netlist(band=band)
    vectors = [f"i(vo_{key})" for key in keys]
    control = [".control", *code_steps(code), f"dc vdiff {-span_v:g} {span_v:g} {step_v:g}",
               f"wrdata {name}.dat {' '.join(vectors)}", ".endc"]
    simulate(corner, name, "patgyr block transfer curves", "\n".join(lines + control), filter_cells=False)
    data = spice.read_wrdata(corner.folder / f"{name}.dat", vectors)
    (sweep,) = [values for vector, values in data.items() if vector not in vectors]
    return {key: (sweep, data[f"i(vo_{key})"]) for key in keys}


def node_capacitances(entry, mims, core=None):
    """Differential capacitance at each ladder node from MIMs, wiring and device admittances."""
    nodes = {"in": ("n1p", "n1n"), "mid": ("n2p", "n2n"), "out": ("outp", "outn")}
    pair_of = {}
    for node, (plus, minus) in nodes.items():
        pair_of[plus] = (node, 1)
        pair_of[minus] = (node, -1)
    core_ports = {"a": {"in_p": "n1p", "in_n": "n1n", "mid_p": "n2p", "mid_n": "n2n",
                        "smid_p": "n2p", "smid_n": "n2n", "sin_p": "n1p", "sin_n": "n1n"},
                  "b": {"in_p": "outn", "in_n": "outp", "mid_p": "n2p", "mid_n": "n2n",
                        "smid_p": "n2p", "smid_n": "n2n", "sin_p": "outn", "sin_n": "outp"}}

    def placed(cell, plus, minus):
        """Top-level nets of a capacitor's ends, once for each gyrator core where it sits in one."""
        if cell in ("patgyr", "ladder_caps"):
            return [(plus, minus)]
        return [(ports.get(plus, plus), ports.get(minus, minus)) for ports in core_ports.values()]

    caps = {"in": 0.0, "mid": 0.0, "out": 0.0, "C2": 0.0}
    for cell, plus, minus, width, length in mim_instances(core):
        value = measured_mim(mims, width, length)
        for a, b in placed(cell, plus, minus):
            if a in pair_of and b in pair_of and pair_of[a][0] == pair_of[b][0]:
                caps[pair_of[a][0]] += value
            # one side of a grounded or side-to-side pair carries half its value differentially
            elif a in pair_of and b == "vss":
                caps[pair_of[a][0]] += value / 4
            elif a in pair_of and b in pair_of:
                caps["C2"] += value / 4
            else:
                raise RuntimeError(f"MIM from {a} to {b} in {cell} is not a ladder capacitor")
    for cell, plus, minus, value in wire_instances(core):
        for a, b in placed(cell, plus, minus):
            if a in pair_of and b in pair_of and pair_of[a][0] == pair_of[b][0]:
                caps[pair_of[a][0]] += value
            elif cell == "gyrator":
                # extracted wiring to any other net counts as grounded, at each ladder end it touches
                for end in (a, b):
                    if end in pair_of:
                        caps[pair_of[end][0]] += value / 4
            elif a in pair_of and b == "vss":
                caps[pair_of[a][0]] += value / 4
            elif a in pair_of or b in pair_of:
                raise RuntimeError(f"wire load from {a} to {b} in {cell} is not to vss")
    caps["out"] += LOAD_FARADS / 2

    for instance, *_ in INSTANCES:
        caps[OUTPUT_NODE[instance]] += entry[instance]["c_out"]
        if INPUT_NODE[instance]:
            caps[INPUT_NODE[instance]] += entry[instance]["c_in"]
    return {"C_in": caps["in"], "C_mid": caps["mid"], "C_out": caps["out"], "C2": caps["C2"]}


def measured_mim(mims, width, length):
    """Measured capacitance of a unit, matched to a measured size within 1%."""
    for (measured_width, measured_length), value in mims.items():
        if (abs(float(width) / float(measured_width) - 1) < 0.01
                and abs(float(length) / float(measured_length) - 1) < 0.01):
            return value * float(width) * float(length) / (float(measured_width) * float(measured_length))
    raise RuntimeError(f"no measured MIM near {width} by {length} um")


def model_elements(entry, mims, core=None):
    values = {element: entry[instance]["gm"] for instance, _, _, element in INSTANCES}
    for node in ("in", "mid", "out"):
        values[f"go_{node}"] = sum(entry[instance]["g_out"] for instance, *_ in INSTANCES
                                   if OUTPUT_NODE[instance] == node)
    values.update(node_capacitances(entry, mims, core))
    return values


def trim_law(table):
    """Reach and largest step of every trimmed gm, relative to the mid code; the worst instance counts."""
    low, high, step = [], [], []
    for instance, _, _, element in INSTANCES:
        if element == "G_in":
            continue
        missing = [code for code in range(CODES) if instance not in table.get(code, {})]
        if missing:
            raise RuntimeError(f"no {instance} at codes {missing} of the gm table")
        values = np.array([table[code][instance]["gm"] for code in range(CODES)], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise RuntimeError(f"{instance} has a non-positive or non-finite gm in the table")
        low.append(values[0] / values[MID_CODE])
        high.append(values[-1] / values[MID_CODE])
        step.append(np.max(np.abs(np.diff(values) / values[:-1])) * 100)
    return {"gm_code0_ratio": max(low), "gm_code31_ratio": min(high), "gm_step_max_pct": max(step)}


def large_signal_inputs(corner, code, table, mims, core, band=0):
    """Element set and DC transfer curves at one code, also kept as curves.json for the model's records."""
    elements = ladder.measured_elements(model_elements(table[code], mims, core))
    measured = transfer_curves(corner, code, band=band)
    curves = {element: {"v": measured[instance][0].tolist(), "i": measured[instance][1].tolist()}
              for instance, _, _, element in INSTANCES}
    kept = {"corner": corner.name, "code": code, "elements": elements, "curves": curves}
    (corner.folder / "curves.json").write_text(json.dumps(kept))
    return elements, curves


def spread_pct(values, what):
    """Sample sigma over mean, in %."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RuntimeError(f"mismatch of {what}: {len(values)} copies, or a copy with no positive value")
    return float(np.std(values, ddof=1) / np.mean(values) * 100)


def mismatch_figures(entry, sets):
    """Sigmas of Gm and output conductance for each gm sizing, and of the a-to-b Gm difference, in %."""
    missing = [f"{instance}_{copy}" for copy in range(sets) for instance, *_ in INSTANCES
               if f"{instance}_{copy}" not in entry]
    if missing:
        raise RuntimeError(f"mismatch: no figures for {', '.join(missing[:4])}")
    figures = {}
    for kind in ("unit", "gyrator", "input"):
        keys = [f"{instance}_{copy}" for copy in range(sets) for instance, *_ in INSTANCES if sizing(instance) == kind]
        figures[f"gm_sigma_{kind}_pct"] = spread_pct([entry[key]["gm"] for key in keys], f"{kind} gm")
        figures[f"gout_sigma_{kind}_pct"] = spread_pct([entry[key]["g_out"] for key in keys], f"{kind} g_out")
        figures[f"gm_{kind}_mean_us"] = float(np.mean([entry[key]["gm"] for key in keys])) * 1e6

    # a-to-b pairs come from one trim cell, as in the filter: g_a1 with g_b1, g_a2 with g_b2
    differences = []
    for copy in range(sets):
        for first, second in (("gyr_a_back", "gyr_b_back"), ("gyr_a_fwd", "gyr_b_fwd")):
            a, b = entry[f"{first}_{copy}"]["gm"], entry[f"{second}_{copy}"]["gm"]
            differences.append((a - b) / ((a + b) / 2) * 100)
    figures["gm_ab_sigma_pct"] = float(np.std(differences, ddof=1))
    figures["gm_ab_worst_pct"] = float(np.max(np.abs(differences)))
    figures["copies"] = len(entry)
    return figures
