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
        lines += [f".include {ROOT / 'cells' / 'gyrator.spice'}", f".include {ROOT / 'cells' / 'patgyr.spice'}"]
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
    sizes = set()
    for cell in ("gyrator", "patgyr"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        for match in re.finditer(r"cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u", text):
            sizes.add((match.group(1), match.group(2)))
    if not sizes:
        raise RuntimeError("no cap_cmim found in cells/gyrator.spice and cells/patgyr.spice")
    return sorted(sizes)


def mim_instances():
    """Every MIM of the filter as (cell, plus, minus, w, l)."""
    found = []
    for cell in ("gyrator", "patgyr"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        for match in re.finditer(r"^x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u",
                                 text, re.MULTILINE):
            found.append((cell, *match.groups()))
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


def wire_instances():
    """Every estimated wire load of the filter netlists as (cell, plus, minus, farads)."""
    scale = {"f": 1e-15, "p": 1e-12}
    found = []
    for cell in ("gyrator", "patgyr"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        for match in re.finditer(r"^c\S+\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE):
            plus, minus, value = match.groups()
            number = re.fullmatch(r"([0-9.]+)([fp])", value)
            if not number:
                raise RuntimeError(f"wire load value {value} in cells/{cell}.spice is not in f or p")
            found.append((cell, plus, minus, float(number.group(1)) * scale[number.group(2)]))
    return found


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


def node_capacitances(entry, mims):
    """Differential capacitance at each ladder node from MIMs and device admittances."""
    nodes = {"in": ("n1p", "n1n"), "mid": ("n2p", "n2n"), "out": ("outp", "outn")}
    pair_of = {}
    for node, (plus, minus) in nodes.items():
        pair_of[plus] = (node, 1)
        pair_of[minus] = (node, -1)
    core_ports = {"a": {"in_p": "n1p", "in_n": "n1n", "mid_p": "n2p", "mid_n": "n2n"},
                  "b": {"in_p": "outn", "in_n": "outp", "mid_p": "n2p", "mid_n": "n2n"}}

    def placed(cell, plus, minus):
        """Top-level nets of a capacitor's ends, once for each gyrator core where it sits in one."""
        if cell == "patgyr":
            return [(plus, minus)]
        return [(ports.get(plus, plus), ports.get(minus, minus)) for ports in core_ports.values()]

    caps = {"in": 0.0, "mid": 0.0, "out": 0.0, "C2": 0.0}
    for cell, plus, minus, width, length in mim_instances():
        value = mims[(width, length)]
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
    for cell, plus, minus, value in wire_instances():
        for a, b in placed(cell, plus, minus):
            if a in pair_of and b == "vss":
                caps[pair_of[a][0]] += value / 4
            elif a in pair_of or b in pair_of:
                raise RuntimeError(f"wire load from {a} to {b} in {cell} is not to vss")
    caps["out"] += LOAD_FARADS / 2

    for instance, *_ in INSTANCES:
        caps[OUTPUT_NODE[instance]] += entry[instance]["c_out"]
        if INPUT_NODE[instance]:
            caps[INPUT_NODE[instance]] += entry[instance]["c_in"]
    return {"C_in": caps["in"], "C_mid": caps["mid"], "C_out": caps["out"], "C2": caps["C2"]}


def model_elements(entry, mims):
    values = {element: entry[instance]["gm"] for instance, _, _, element in INSTANCES}
    for node in ("in", "mid", "out"):
        values[f"go_{node}"] = sum(entry[instance]["g_out"] for instance, *_ in INSTANCES
                                   if OUTPUT_NODE[instance] == node)
    values.update(node_capacitances(entry, mims))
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
    trimmed = {element: [table[code][instance]["gm"] for code in range(CODES)]
               for instance, _, _, element in INSTANCES if element != "G_in"}
    fixed = model_elements(table[MID_CODE], mims)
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
    model_edge = trim.model_edge_khz(ladder.measured_elements(model_elements(table[code], mims)))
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
    """Instance lines of one of our subcircuits, continuation lines joined."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RuntimeError(f"cells/{cell}.spice starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(heads) != 1 or not lines[-1].lower().startswith(".ends"):
        raise RuntimeError(f"cells/{cell}.spice must hold exactly one subcircuit")
    ports = lines[heads[0]].split()[2:]
    return ports, lines[heads[0] + 1:-1]


def flat_filter():
    """patgyr with its gyrator cores expanded, leaf cells kept as instances."""
    top_ports, top_lines = subckt_body("patgyr")
    core_ports, core_lines = subckt_body("gyrator")
    flat = []
    for line in top_lines:
        fields = line.split()
        if fields[-1] != "gyrator":
            flat.append(line)
            continue
        name = fields[0]
        nets = dict(zip(core_ports, fields[1:1 + len(core_ports)]))
        for inner in core_lines:
            parts = inner.split()
            kept = [part for part in parts[1:] if "=" not in part]
            params = [part for part in parts[1:] if "=" in part]
            model = kept[-1]
            renamed = [nets.get(net, f"{name}_{net}") for net in kept[:-1]]
            flat.append(" ".join([f"{parts[0]}_{name}", *renamed, model, *params]))
    return top_ports, flat


def broken_filter(node_nets):
    """Flat filter whose cmfb sense inputs on node_nets reach the node only through a 1 GH choke.

    A 1 F capacitor from each sense input to inj then carries the injected
    common-mode signal, so every loop at that node is broken at once.
    """
    ports, lines = flat_filter()
    out = []
    broken = 0
    for line in lines:
        fields = line.split()
        if fields[-1] == "cmfb" and set(fields[1:3]) == set(node_nets):
            fields[1:3] = [f"{net}_sense" for net in fields[1:3]]
            broken += 1
        out.append(" ".join(fields))
    if broken == 0:
        raise RuntimeError(f"no cmfb senses {node_nets}")
    for net in node_nets:
        out += [f"lbreak_{net} {net} {net}_sense 1e9", f"cbreak_{net} {net}_sense inj 1"]
    return ports, out, broken
