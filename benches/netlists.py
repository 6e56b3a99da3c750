import re
from pathlib import Path

from corner import ROOT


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


def subckt_body(cell):
    """Ports and instance lines of one of our subcircuits, continuation lines joined."""
    where = f"cells/{cell}.spice"
    return subckt((ROOT / where).read_text(), cell, where)


def gm_bias_diode(text=None):
    """Model and sizes of the gm cell's bias mirror diode (xbias), with the cell's default parameters filled in.

    Benches end each idle trim leg in this device, so the stand-in keeps the
    size of the mirror that it replaces.
    """
    where = "cells/gm.spice"
    text = (ROOT / where).read_text() if text is None else text
    heads = [line.split() for line in statements(text) if line.lower().startswith(".subckt gm ")]
    if len(heads) != 1:
        raise RuntimeError(f"{where} holds {len(heads)} subcircuits named gm, expected one")
    defaults = dict(field.split("=", 1) for field in heads[0] if "=" in field)
    _, body = subckt(text, "gm", where)
    found = [line.split() for line in body if line.split()[0].lower() == "xbias"]
    if len(found) != 1 or len(found[0]) < 6 or found[0][1] != found[0][2]:
        raise RuntimeError(f"{where}: gm holds no single diode-connected xbias")

    def default(match):
        if match.group(1) not in defaults:
            raise RuntimeError(f"{where}: xbias uses {{{match.group(1)}}}, which gm gives no default")
        return defaults[match.group(1)]

    return re.sub(r"\{(\w+)\}", default, " ".join(found[0][5:]))


# band code

BANDS = 4
BAND_LINES = "band0 band0_n band1 band1_n"


def band_bits(band):
    """band0 and band1 of a band code."""
    if band not in range(BANDS):
        raise ValueError(f"band code {band!r} outside 0..{BANDS - 1}")
    return band & 1, band >> 1


def band_pins(band):
    """patgyr's band0 and band1 pins tied to vdd or vss."""
    return " ".join("vdd" if bit else "vss" for bit in band_bits(band))


def band_sources(param="band"):
    """Sources for the band lines and their complements of a block bench, set by a parameter."""
    bit0 = f"({param}-2*floor({param}/2))"
    bit1 = f"floor({param}/2)"
    return "\n".join([f"vband0 band0 0 {{vdd*{bit0}}}", f"vband0_n band0_n 0 {{vdd*(1-{bit0})}}",
                      f"vband1 band1 0 {{vdd*{bit1}}}", f"vband1_n band1_n 0 {{vdd*(1-{bit1})}}"])


# core views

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
    floating = floating_nets(body, where)
    return {"ports": ports, "mims": mims, "wires": wires, "floating": floating,
            "extracted": leaves == 0 and bool(wires)}


def floating_nets(body, where):
    """Nets that signoff ties down by 1e15 ohm, which must carry no device terminal.

    The extraction writes each R_D body as a net with coupling capacitance
    only; a floating net on a device would be an open in the layout.
    """
    floating = set()
    for line in body:
        fields = line.split()
        if fields[0][0].lower() == "r" and len(fields) >= 4 and fields[2] == "0":
            try:
                value = spice_number(fields[3])
            except ValueError:
                continue
            if value >= 1e14:
                floating.add(fields[1])
    for line in body:
        fields = line.split()
        if fields[0][0].lower() != "x":
            continue
        terminals = [field for field in fields[1:] if "=" not in field][:-1]
        touched = floating.intersection(terminals)
        if touched:
            raise RuntimeError(f"{where}: net {sorted(touched)[0]} floats but is a terminal of {fields[0]}")
    return sorted(floating)


def schematic_core():
    text = (ROOT / "cells" / "gyrator.spice").read_text()
    return core_view(*subckt(text, "gyrator", "cells/gyrator.spice"), "cells/gyrator.spice")


def core_capacitors(corner):
    """The gyrator core as the benches of this corner simulate it, from $SIGNOFF_NETLIST."""
    text = corner.netlist.read_text(errors="replace")
    return core_view(*subckt(text, "gyrator", str(corner.netlist)), str(corner.netlist))


def require_extracted_netlist(path):
    """Stop when the gyrator in a netlist file is the schematic and not the extracted core."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist at {path} to hold the gyrator core")
    core = core_view(*subckt(path.read_text(errors="replace"), "gyrator", str(path)), str(path))
    if not core["extracted"]:
        raise RuntimeError(f"the gyrator in {path} is the schematic, not the extracted core: "
                           "give the gyrator cell its layout in the sign-off configuration")
    return core


def require_extracted_core(corner):
    """Stop a bench whose figure must come from the extracted core when the schematic one is loaded."""
    return require_extracted_netlist(corner.netlist)


def require_extracted_deck(environ):
    """The same stop for a deck bench, whose cells signoff writes into its run folder."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR unset, not run by signoff")
    return require_extracted_netlist(Path(folder) / "cells.spice")


# filter netlists

def gm_lengths(top=None, core=None):
    """R_D and cascode lengths of the three gm sizings as instance parameters, read from the filter netlists."""
    top = (ROOT / "cells" / "patgyr.spice").read_text() if top is None else top
    core = (ROOT / "cells" / "gyrator.spice").read_text() if core is None else core
    found = {}
    for key, text, instance in (("in", top, "xgm_in"), ("unit", top, "xgm_src"), ("gyrator", core, "xgm_fwd")):
        lines = [line.split() for line in statements(text) if line.split()[0] == instance]
        if len(lines) != 1 or "gm" not in lines[0]:
            raise RuntimeError(f"no single gm instance {instance} for the {key} gm in the filter netlists")
        fields = lines[0][lines[0].index("gm") + 1:]
        if not any(field.startswith("lrd=") for field in fields) or not all("=" in field for field in fields):
            raise RuntimeError(f"{instance} gives no lrd or a parameter without a value: {' '.join(fields)}")
        found[key] = " ".join(fields)
    return found


def ladder_view():
    """MIM units and bottom-plate estimates of the ladder_caps subcircuit that the decks include."""
    where = "cells/ladder_caps.spice"
    return core_view(*subckt((ROOT / where).read_text(), "ladder_caps", where), where)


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
    found += [("ladder_caps", *unit) for unit in ladder_view()["mims"]]
    return found


def wire_instances(core=None):
    """Every wiring capacitor of the filter as (cell, plus, minus, farads).

    patgyr's are estimates, and so are the bottom plates of the ladder_caps
    units. The core's come from core (see core_capacitors), extracted once
    the core is drawn.
    """
    if core is None:
        core = schematic_core()
    found = [("gyrator", *wire) for wire in core["wires"]]
    for plus, minus, value in plain_capacitors((ROOT / "cells" / "patgyr.spice").read_text(), "cells/patgyr.spice"):
        found.append(("patgyr", plus, minus, value))
    found += [("ladder_caps", *wire) for wire in ladder_view()["wires"]]
    return found
