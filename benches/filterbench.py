"""Testbench support for the command benches: corner, decks, block characterisation and trim."""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ladder, measure, spice, trim  # noqa: E402

CODES = trim.CODES
MID_CODE = 16
SOURCE_OHMS = 10e3
LOAD_FARADS = 2e-12
SWEEP = "ac dec 40 1 10meg"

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
INPUT_NODE = {"gm_in": None, "gm_src": "in", "gm_load": "out", "gyr_a_back": "mid", "gyr_a_fwd": "in",
              "gyr_b_back": "mid", "gyr_b_fwd": "out"}
OUTPUT_NODE = {"gm_in": "in", "gm_src": "in", "gm_load": "out", "gyr_a_back": "in", "gyr_a_fwd": "mid",
               "gyr_b_back": "out", "gyr_b_fwd": "mid"}


class Corner:
    """The corner and run folder that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
        self.name = environ["SIGNOFF_CORNER"]
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise FileNotFoundError(f"signoff file missing: {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = kit / "libs.tech" / "ngspice" / "osdi"
    models = [osdi / f"{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    missing = [str(path) for path in models if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"PDK models missing: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set wr_singlescale", "set wr_vecnames"]
    lines += [f"osdi {path}" for path in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def trim_pins(code):
    """Trim pins tied to vdd or vss, trim0 first."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")
    return " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(5))


def deck_text(corner, title, body, filter_cells=True):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if filter_cells:
        lines += [f".include {ROOT / 'cells' / 'ladder_caps.spice'}", f".include {ROOT / 'cells' / 'patgyr.spice'}"]
    lines += [".options reltol=1e-4", body.strip(), ".end", ""]
    return "\n".join(lines)


def simulate(corner, name, title, body, filter_cells=True):
    """Write and run one deck in the run folder, failing on any ngspice trouble."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text(deck_text(corner, title, body, filter_cells))
    return spice.run_ngspice(deck, corner.folder)


def filter_top(code, plus="dc 0 ac 0.5", minus="dc 0 ac 0.5 180", supply="dc {vdd}"):
    """Whole filter from a 10 kohm differential source at vcm, 2 pF per output."""
    half = SOURCE_OHMS / 2
    return f"""
vdd vdd 0 {supply}
vss vss 0 0
xdut vdd vss inp inn outp outn vcm vdd {trim_pins(code)} patgyr
ecm cm 0 vcm 0 1
vsp sp cm {plus}
vsn sn cm {minus}
rsp sp inp {half:g}
rsn sn inn {half:g}
clp outp 0 {LOAD_FARADS:g}
cln outn 0 {LOAD_FARADS:g}
"""


def filter_response(corner, code, name):
    """AC response of the whole filter at one code: frequency and gain in dB."""
    body = filter_top(code) + f"""
.control
{SWEEP}
let gain = db(v(outp) - v(outn))
wrdata {name}.dat gain
.endc
"""
    simulate(corner, name, f"patgyr response at code {code}", body)
    data = spice.read_wrdata(corner.folder / f"{name}.dat", ["gain"])
    return data["frequency"], data["gain"]


def tone_response(corner, code, name, tone_hz, peak_v, stop_s, step_s, ramp_s=10e-6):
    """Transient of the whole filter with a differential tone, from the supply ramp: time, output, input."""
    # supply ramp and tone start together, so start-up is part of the run
    half = peak_v / 2
    body = filter_top(code, plus=f"sin(0 {half:g} {tone_hz:g})", minus=f"sin(0 {-half:g} {tone_hz:g})",
                      supply=f"pwl(0 0 {ramp_s:g} {corner.vdd:g})")
    body += f"""
.control
tran {step_s:g} {stop_s:g} 0 {2 * step_s:g} uic
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
wrdata {name}.dat vout vin
.endc
"""
    simulate(corner, name, f"patgyr tone at {tone_hz / 1e3:g} kHz, {peak_v * 1e3:g} mV, code {code}", body)
    data = spice.read_wrdata(corner.folder / f"{name}.dat", ["vout", "vin"])
    return data["time"], data["vout"], data["vin"]


def response_figures(f, gain_db):
    return {
        "ripple_db": measure.ripple_db(f, gain_db),
        "atten_db": measure.atten_db(f, gain_db),
        "edge_khz": measure.edge_hz(f, gain_db) / 1e3,
        "mask_margin_db": measure.mask_margin_db(f, gain_db),
        "passband_db": measure.passband_max_db(f, gain_db),
    }


# block characterisation

def mim_sizes():
    """Distinct MIM sizes of the filter, read from its netlists."""
    sizes = sorted({(width, length) for _, _, _, width, length in mim_instances()})
    if not sizes:
        raise RuntimeError("no cap_cmim found in the filter netlists")
    return sizes


def mim_instances(core=None):
    """Every MIM of the filter as (cell, plus, minus, w, l), w and l in um as written.

    core gives the gyrator core's units as the benches simulate it (see
    core_capacitors); without it they are read from cells/gyrator.spice.
    The ladder_caps ports carry the names of the patgyr nets they join.
    """
    if core is None:
        core = schematic_core()
    found = [("gyrator", *unit) for unit in core["mims"]]
    text = (ROOT / "cells" / "ladder_caps.spice").read_text()
    for match in re.finditer(r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", text, re.MULTILINE):
        found.append(("ladder_caps", *match.groups()))
    return found


def characterise(corner, codes, name="block"):
    """Per-instance transconductance, output admittance and input admittance at 1 kHz for each code.

    Every gm with its cmfb sits on its own bias or trim leg as in the filter.
    The input run drives every gm input with 1 V differential against a short
    at the outputs; the output run drives every output pair with 1 V against
    inputs held at vcm. MIMs are measured beside them at the same corner.
    """
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "ecm cm 0 vcm 0 1",
             ".param ain=1 aout=0 code=16",
             "xbias vdd vcm iref g_in c_in vdd vss bias",
             "xtrim tr0 tr1 tr2 tr3 tr4 iref g_src g_load g_a1 g_a2 g_b1 g_b2 c_src c_load c_a1 c_a2 c_b1 c_b2"
             " vdd vss trim"]
    for bit in range(5):
        lines.append(f"vtr{bit} tr{bit} 0 {{vdd*(floor(code/{1 << bit})-2*floor(code/{2 << bit}))}}")
    lrd = gm_lengths()
    for instance, gm_bias, cm_bias, element in INSTANCES:
        length = lrd["in"] if instance == "gm_in" else lrd["gyrator"] if instance.startswith("gyr") else lrd["unit"]
        lines += [
            f"vip_{instance} ip_{instance} cm dc 0 ac {{ain/2}}",
            f"vin_{instance} in_{instance} cm dc 0 ac {{-ain/2}}",
            f"xg_{instance} ip_{instance} in_{instance} op_{instance} on_{instance} cmc_{instance} {gm_bias}"
            f" vdd vss gm lrd={length}",
            f"xc_{instance} op_{instance} on_{instance} vcm cmc_{instance} {cm_bias} vdd vss cmfb",
            f"vo_{instance} op_{instance} on_{instance} dc 0 ac {{aout}}",
        ]
    for index, (width, length) in enumerate(mim_sizes()):
        lines += [f"vmim{index} mim{index} 0 dc 0 ac {{aout}}", f"xmim{index} mim{index} 0 cap_cmim w={width}u l={length}u"]

    vectors = [f"i(vo_{instance})" for instance, *_ in INSTANCES]
    vectors += [f"i(vip_{instance})" for instance, *_ in INSTANCES]
    vectors += [f"i(vmim{index})" for index in range(len(mim_sizes()))]
    control = [".control"]
    for code in codes:
        for run, (ain, aout) in (("gm", (1, 0)), ("out", (0, 1))):
            control += [f"alterparam code={code}", f"alterparam ain={ain}", f"alterparam aout={aout}", "reset",
                        "ac lin 1 1k 1k", f"wrdata {name}_{run}_{code}.dat {' '.join(vectors)}"]
    control.append(".endc")
    simulate(corner, name, "patgyr block characterisation", "\n".join(lines + control), filter_cells=False)

    omega = 2 * math.pi * 1e3
    mims = {}
    results = {}
    names = [vector for vector in vectors]
    for code in codes:
        gm_run = spice.read_wrdata(corner.folder / f"{name}_gm_{code}.dat", names)
        out_run = spice.read_wrdata(corner.folder / f"{name}_out_{code}.dat", names)
        entry = {}
        for instance, *_ in INSTANCES:
            entry[instance] = {
                "gm": float(np.real(gm_run[f"i(vo_{instance})"][0])),
                "g_out": float(np.real(-out_run[f"i(vo_{instance})"][0])),
                "c_out": float(np.imag(-out_run[f"i(vo_{instance})"][0])) / omega,
                "c_in": float(np.imag(-gm_run[f"i(vip_{instance})"][0])) / omega,
            }
        results[code] = entry
        for index, size in enumerate(mim_sizes()):
            mims[size] = float(np.imag(-out_run[f"i(vmim{index})"][0])) / omega
    return results, mims


def wire_instances(core=None):
    """Every wiring capacitor of the filter as (cell, plus, minus, farads).

    patgyr's are estimates. The core's come from core (see core_capacitors),
    extracted once the core is drawn.
    """
    if core is None:
        core = schematic_core()
    found = [("gyrator", *wire) for wire in core["wires"]]
    for plus, minus, value in plain_capacitors((ROOT / "cells" / "patgyr.spice").read_text(), "cells/patgyr.spice"):
        found.append(("patgyr", plus, minus, value))
    return found


# core views

LEAF_MODELS = ("gm", "cmfb", "gyrator_gm", "gyrator_cmfb")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with an optional scale suffix (1.5f, 2.9e-05, 29.22u)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def plain_capacitors(text, where):
    """(plus, minus, farads) of every plain capacitor line."""
    found = []
    for line in statements(text):
        fields = line.split()
        if fields[0][0].lower() == "c" and not fields[0].lower().startswith(".c"):
            if len(fields) < 4:
                raise RuntimeError(f"capacitor line in {where} has no value: {line}")
            found.append((fields[1], fields[2], spice_number(fields[3])))
    return found


def statements(text):
    """Netlist lines without comments, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RuntimeError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name, where):
    """Ports and body lines of one subcircuit in a netlist text."""
    lines = statements(text)
    heads = [index for index, line in enumerate(lines)
             if line.lower().startswith(".subckt") and line.split()[1].lower() == name]
    if len(heads) != 1:
        raise RuntimeError(f"{where} holds {len(heads)} subcircuits named {name}, expected one")
    head = heads[0]
    for end in range(head + 1, len(lines)):
        if lines[end].lower().startswith(".ends"):
            break
    else:
        raise RuntimeError(f"{where}: subcircuit {name} has no .ends")
    ports = [field for field in lines[head].split()[2:] if "=" not in field]
    return ports, lines[head + 1:end]


def core_view(ports, body, where):
    """MIM units and wiring capacitors of a gyrator netlist, and whether it is a flat extraction."""
    mims, leaves = [], 0
    for line in body:
        fields = line.split()
        kept = [field for field in fields if "=" not in field]
        model = kept[-1].lower()
        if model in LEAF_MODELS:
            leaves += 1
        if model == "cap_cmim":
            params = {key.lower(): value for key, _, value in (field.partition("=") for field in fields if "=" in field)}
            if "w" not in params or "l" not in params:
                raise RuntimeError(f"{where}: MIM without w and l: {line}")
            width, length = (spice_number(params[key]) for key in ("w", "l"))
            # a size written without a unit is in um, one written in metres is scaled
            width, length = (value * 1e6 if value < 1e-3 else value for value in (width, length))
            mims.append((kept[1], kept[2], f"{width:.6g}", f"{length:.6g}"))
    wires = plain_capacitors("\n".join(body), where)
    return {"ports": ports, "mims": mims, "wires": wires, "extracted": leaves == 0 and bool(wires)}


def schematic_core():
    text = (ROOT / "cells" / "gyrator.spice").read_text()
    return core_view(*subckt(text, "gyrator", "cells/gyrator.spice"), "cells/gyrator.spice")


def core_capacitors(corner):
    """The gyrator core as the benches of this corner simulate it, from $SIGNOFF_NETLIST."""
    text = corner.netlist.read_text(errors="replace")
    return core_view(*subckt(text, "gyrator", str(corner.netlist)), str(corner.netlist))


def require_extracted_core(corner):
    """Stop a bench whose figure must come from the extracted core when the schematic one is loaded."""
    core = core_capacitors(corner)
    if not core["extracted"]:
        raise RuntimeError(f"the gyrator in {corner.netlist} is the schematic, not the extracted core: "
                           "give the gyrator cell its layout in the sign-off configuration")
    return core


def gm_lengths():
    """R_D lengths of the three gm sizings, read from the filter netlists."""
    top = (ROOT / "cells" / "patgyr.spice").read_text()
    core = (ROOT / "cells" / "gyrator.spice").read_text()
    found = {}
    for key, text, pattern in (("in", top, r"^xgm_in .* gm lrd=(\S+)"), ("unit", top, r"^xgm_src .* gm lrd=(\S+)"),
                               ("gyrator", core, r"^xgm_fwd .* gm lrd=(\S+)")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"no lrd for the {key} gm in the filter netlists")
        found[key] = match.group(1)
    return found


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


def trim_search(corner):
    """Production-style trim: the model proposes a code, the filter on transistors picks among it and its neighbours."""
    table, mims = characterise(corner, range(CODES))
    core = core_capacitors(corner)
    trimmed = {element: [table[code][instance]["gm"] for code in range(CODES)]
               for instance, _, _, element in INSTANCES if element != "G_in"}
    fixed = model_elements(table[MID_CODE], mims, core)
    for element in trimmed:
        fixed.pop(element)
    proposal = trim.search(trimmed, fixed)

    candidates = {}
    for code in (proposal.code - 1, proposal.code, proposal.code + 1):
        f, gain = filter_response(corner, code, f"trim_{code}")
        candidates[code] = (f, gain, response_figures(f, gain))
    code = min(candidates, key=lambda c: abs(candidates[c][2]["edge_khz"] - trim.TARGET_KHZ))
    if code in (0, CODES - 1):
        raise RuntimeError(f"trim out of range: transistors chose code {code}")

    shutil.copyfile(corner.folder / f"trim_{code}.dat", corner.folder / "trimmed_response.dat")
    model_edge = trim.model_edge_khz(ladder.measured_elements(model_elements(table[code], mims, core)))
    figures = dict(candidates[code][2])
    figures["model_edge_khz"] = model_edge
    figures["model_error_pct"] = abs(model_edge / figures["edge_khz"] - 1) * 100
    figures["model_code"] = proposal.code
    figures["code"] = code
    figures.update(trim_law(table))
    return figures, table, mims


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


# flat netlist for loop breaking

def subckt_body(cell):
    """Ports and instance lines of one of our subcircuits, continuation lines joined."""
    where = f"cells/{cell}.spice"
    return subckt((ROOT / where).read_text(), cell, where)


def break_lines(net):
    """A loop break at one sense input, as described in broken_filter."""
    # a 1 GH choke in place of the resistor made the operating point fail at slow_cold, code 31;
    # gmin across 1 Gohm moves the sense input by under 1 mV
    return [f"rbreak_{net} {net} {net}_sense 1g", f"cbreak_{net} {net}_sense inj 1"]


# 1 fS from every node to ground, so the operating point of a broken loop never meets a singular matrix
BREAK_OPTIONS = ".options rshunt=1e15"


# sense inputs of each common-mode loop: leaf cmfb by position, gyrator core by pin name
CORE_SENSE_PINS = (("smid_p", "smid_n"), ("sin_p", "sin_n"))


def broken_filter(node_nets):
    """patgyr's body with every common-mode sense input on node_nets moved behind a break.

    Each moved input reaches the node through 1 Gohm and inj through 1 F, so
    in the sweep it follows only the injected common-mode signal, while at DC
    it sits on the node. Every loop at that node is broken at once: the leaf
    cmfb instances and the gyrator cores, whose sense inputs are pins of the
    core.
    """
    ports, lines = subckt_body("patgyr")
    core_ports, _ = subckt_body("gyrator")
    core_slots = [tuple(core_ports.index(pin) + 1 for pin in pair) for pair in CORE_SENSE_PINS]
    out = []
    broken = 0
    for line in lines:
        fields = line.split()
        model = [field for field in fields if "=" not in field][-1]
        slots = [(1, 2)] if model == "cmfb" else core_slots if model == "gyrator" else []
        for plus, minus in slots:
            if {fields[plus], fields[minus]} == set(node_nets):
                fields[plus], fields[minus] = f"{fields[plus]}_sense", f"{fields[minus]}_sense"
                broken += 1
        out.append(" ".join(fields))
    if broken == 0:
        raise RuntimeError(f"no common-mode loop senses {node_nets}")
    for net in node_nets:
        out += break_lines(net)
    out.append(BREAK_OPTIONS)
    return ports, out, broken
