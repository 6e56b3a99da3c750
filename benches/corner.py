import copy
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402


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

    def at(self, temp, vdd, name):
        """The same process and passives at another temperature and supply, run in a subfolder."""
        if temp == self.temp and vdd == self.vdd:
            return self
        text = self.header.read_text()
        lines = ((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"),
                 (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"))
        for pattern, line in lines:
            text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
            if count != 1:
                raise RuntimeError(f"{self.header}: {count} lines match {pattern!r}, expected one")
        moved = copy.copy(self)
        moved.name = f"{self.name}_{name}"
        moved.temp, moved.vdd = float(temp), float(vdd)
        moved.folder = self.folder / name
        moved.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(moved.folder)
        moved.header = moved.folder / "header.spice"
        moved.header.write_text(text)
        return moved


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


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def nodeset_lines(names, values, where):
    """.nodeset lines for the node voltages among names, skipping branch currents and device internals."""
    lines = []
    for node, value in zip(names, values):
        if "#" in node or node.startswith(("@", "i(")) or node == "time":
            continue
        try:
            float(value)
        except ValueError:
            raise RuntimeError(f"{where}: node {node} has {value!r}, not a voltage") from None
        lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise RuntimeError(f"{where}: no node voltage to start from")
    return "\n".join(lines)


def printed_nodeset(log, where):
    """.nodeset lines from the node voltages that `print all` wrote after an operating point."""
    pairs = re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)
    return nodeset_lines([node for node, _ in pairs], [value for _, value in pairs], where)


# inner nodes of the gm cell's R_D chains and the unnamed nets of the extracted core
FOLLOWER_NODE = re.compile(r"\.(rd(_[ab]|_bb)?\d+|net_\S+)$")


def lean_seed(nodeset):
    """.nodeset lines of the filter's own nets only, without device internals and the nodes in FOLLOWER_NODE.

    In every iteration that holds a seed, ngspice clears each seeded row
    against every node of the circuit, so a seed of all 1,800 nodes took
    2.4 s of a 2.7 s operating point. The nodes left out follow at once
    from their neighbours.
    """
    kept = []
    for line in nodeset.splitlines():
        match = re.fullmatch(r"\.nodeset v\((\S+)\)=\S+", line)
        if not match:
            raise RuntimeError(f"not a nodeset line: {line!r}")
        node = match.group(1)
        if node.count(".") < 2 and not FOLLOWER_NODE.search(node):
            kept.append(line)
    if not kept:
        raise RuntimeError("no node of the seed is kept")
    return "\n".join(kept)
