"""Types out layout/gyrator_lvs.spice, the drawn core as LVS sees it.

The leaf cells keep their estimated wire loads for the undrawn instances of
the filter, so the core's LVS netlist is written from the same files with
every plain capacitor dropped and the leaves renamed to the core's own.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = {"gm": "gyrator_gm", "cmfb": "gyrator_cmfb"}
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def statements(cell):
    """Lines of cells/CELL.spice without comments, continuations joined."""
    lines = []
    for raw in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def number(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpf]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def evaluate(field, params):
    """Resolve a {expression} parameter value against the subcircuit's parameters."""
    name, _, value = field.partition("=")
    if not value.startswith("{"):
        return field
    expression = value.strip("{}")
    for key, number_value in params.items():
        expression = re.sub(rf"\b{key}\b", repr(number_value), expression)
    if not re.fullmatch(r"[0-9.eE+\-*/() ]+", expression):
        raise ValueError(f"unresolved parameter in {field}")
    result = eval(expression)
    return f"{name}={result * 1e6:.6g}u"


def leaf(cell, params):
    """One leaf subcircuit with its parameters resolved and its wire loads dropped."""
    lines = statements(cell)
    head = lines[0].split()
    ports = [field for field in head[2:] if "=" not in field]
    defaults = {field.split("=")[0]: number(field.split("=")[1]) for field in head[2:] if "=" in field}
    defaults.update(params)
    body = []
    for line in lines[1:-1]:
        if line[0].lower() == "c":
            continue
        body.append(" ".join(evaluate(field, defaults) for field in line.split()))
    return [f".subckt {LEAVES[cell]} {' '.join(ports)}", *body, f".ends {LEAVES[cell]}"]


def core():
    lines = statements("gyrator")
    body, lengths = [], set()
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0][0].lower() == "c":
            continue
        kept = [field for field in fields if "=" not in field]
        if kept[-1] in LEAVES:
            params = {field.split("=")[0]: number(field.split("=")[1]) for field in fields if "=" in field}
            if kept[-1] == "gm":
                lengths.add(params.get("lrd"))
            fields = kept[:-1] + [LEAVES[kept[-1]]]
        body.append(" ".join(fields))
    if len(lengths) != 1 or None in lengths:
        raise ValueError(f"the core's gm instances must share one lrd, found {sorted(map(str, lengths))}")
    return lines[0], body, {"lrd": lengths.pop()}


def netlist():
    head, body, params = core()
    out = ["* gyrator core for lvs, typed out by layout/gyrator_lvs.py from cells/gyrator.spice, gm.spice and cmfb.spice"]
    out += leaf("gm", params) + [""] + leaf("cmfb", {}) + [""]
    out += [head, *body, ".ends gyrator", ""]
    return "\n".join(out)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("gyrator_lvs.spice")
    target.write_text(netlist())
