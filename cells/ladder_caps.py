"""Types out cells/ladder_caps.spice, the ladder capacitors of patgyr as MIM unit squares."""

from pathlib import Path

# name, plus, minus, units, side in um; each unit is its own instance because lvs adds area and perimeter
BANKS = (
    ("c_in", "n1p", "n1n", 23, 29.73),
    ("c_out", "outp", "outn", 22, 29.91),
    ("c2_p", "n1p", "outp", 16, 29.80),
    ("c2_n", "n1n", "outn", 16, 29.80),
    ("cg_in_p", "n1p", "vss", 3, 25.81),
    ("cg_in_n", "n1n", "vss", 3, 25.81),
    ("cg_out_p", "outp", "vss", 3, 25.81),
    ("cg_out_n", "outn", "vss", 3, 25.81),
)
PORTS = ("n1p", "n1n", "outp", "outn", "vss")
MAX_SIDE_UM = 30.0


def netlist():
    lines = ["* ladder_caps, typed out by cells/ladder_caps.py; edit the script, not this file",
             f".subckt ladder_caps {' '.join(PORTS)}"]
    for name, plus, minus, units, side in BANKS:
        if side > MAX_SIDE_UM:
            raise ValueError(f"{name}: unit of {side} um is larger than the {MAX_SIDE_UM} um that can be drawn")
        lines.append("")
        for index in range(1, units + 1):
            lines.append(f"x{name}_{index} {plus} {minus} cap_cmim w={side:.2f}u l={side:.2f}u")
    lines += [".ends ladder_caps", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".spice").write_text(netlist())
