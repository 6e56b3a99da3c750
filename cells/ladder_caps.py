"""Types out cells/ladder_caps.spice, the ladder capacitors of patgyr as MIM unit squares."""

from pathlib import Path

# name, plus, minus, units, side in um; each unit is its own instance because lvs adds area and perimeter
# the grounded units are smaller by the bottom-plate estimate of their node, so each side keeps its capacitance
BANKS = (
    ("c_in", "n1p", "n1n", 24, 29.10),
    ("c_out", "outp", "outn", 22, 29.91),
    ("c2_p", "n1p", "outp", 16, 29.80),
    ("c2_n", "n1n", "outn", 16, 29.80),
    ("cg_in_p", "n1p", "vss", 3, 25.13),
    ("cg_in_n", "n1n", "vss", 3, 25.13),
    ("cg_out_p", "outp", "vss", 3, 24.25),
    ("cg_out_n", "outn", "vss", 3, 24.25),
)
PORTS = ("n1p", "n1n", "outp", "outn", "vss")
MAX_SIDE_UM = 30.0

# differential nodes: a bank across one of them is drawn as two halves with swapped plates
NODES = {"in": ("n1p", "n1n"), "out": ("outp", "outn")}

# substrate capacitance of a unit's bottom plate (the cap_cmim minus terminal, on Metal5), from the
# extracted core: 88 fF on mid_n and 102 fF on mid_p for 7 plates each, wiring included
BOTTOM_PLATE_FF = 13


def units(name, plus, minus, count):
    """Instance name, plus and minus of every unit of a bank."""
    if (plus, minus) not in NODES.values():
        return [(f"x{name}_{index}", plus, minus) for index in range(1, count + 1)]
    if count % 2:
        raise ValueError(f"{name}: {count} units cannot be split into two equal halves")
    half = count // 2
    return ([(f"x{name}_a{index}", plus, minus) for index in range(1, half + 1)]
            + [(f"x{name}_b{index}", minus, plus) for index in range(1, half + 1)])


def netlist():
    lines = ["* ladder_caps, typed out by cells/ladder_caps.py; edit the script, not this file",
             f".subckt ladder_caps {' '.join(PORTS)}"]
    plates = []
    for name, plus, minus, count, side in BANKS:
        if side > MAX_SIDE_UM:
            raise ValueError(f"{name}: unit of {side} um is larger than the {MAX_SIDE_UM} um that can be drawn")
        lines.append("")
        for instance, top, bottom in units(name, plus, minus, count):
            lines.append(f"{instance} {top} {bottom} cap_cmim w={side:.2f}u l={side:.2f}u")
            if bottom != "vss":
                plates.append(f"cbp_{instance[1:]} {bottom} vss {BOTTOM_PLATE_FF}f")

    lines += ["", "* estimated bottom-plate capacitance of every unit, until the ladder is drawn and extracted"]
    lines += plates
    lines += [".ends ladder_caps", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
