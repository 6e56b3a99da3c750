import re

import numpy as np

from corner import Corner, lean_seed, printed_nodeset, report, simulate
from wholefilter import MID_CODE
from blocks import INSTANCES, block_netlist, mismatch_figures, spread_pct
from model import spice

# filter sets in one run: 10 input, 20 unit and 40 gyrator copies
# with the band sections and a seed of every node, 20 sets took over 10 minutes to solve even with KLU
SETS = 10

# nets that every set shares; every other net and instance carries the set's number
SHARED_NETS = {"vdd", "vss", "cm", "diff", "halfp", "halfn", "tr0", "tr1", "tr2", "tr3", "tr4",
               "band0", "band0_n", "band1", "band1_n"}

# section A is band code 1 less band code 0, section B band code 3 less band code 1
BANDS = (0, 1, 3)
AB_PAIRS = (("gyr_a_back", "gyr_b_back"), ("gyr_a_fwd", "gyr_b_fwd"))

# the output pair is driven 90 degrees from the input, so one sweep point gives Gm in the real part of the
# output current and the output conductance in the imaginary part; at 1 Hz the output capacitance adds
# a few ppm to Gm
DRIVE_HZ = 1.0


def set_nodeset(single, sets):
    """One set's operating point, as .nodeset lines, repeated on every set of block_netlist(sets).

    From a cold start the sets' operating point takes gmin stepping over the
    whole netlist, which ran for over 15 minutes with the band sections in
    every cell. Mismatch moves each set by millivolts, so one set's nominal
    nodes start them all.
    """
    lines = []
    for line in single.splitlines():
        match = re.fullmatch(r"\.nodeset v\((\S+)\)=(\S+)", line)
        if not match:
            raise RuntimeError(f"not a nodeset line: {line!r}")
        node, value = match.groups()
        for copy in range(sets):
            if "." in node:
                head, rest = node.split(".", 1)
                name = f"{head}_{copy}.{rest}"
            elif node in SHARED_NETS:
                if copy:
                    continue
                name = node
            elif node == "vcm" and copy == 0:
                name = node
            else:
                name = f"{node}_{copy}"
            lines.append(f".nodeset v({name})={value}")
    return "\n".join(lines)


def quadrature_steps(keys):
    """Control lines that drive every gm input with 1 V differential and its output pair with 1 V at 90 degrees."""
    steps = []
    for key in keys:
        steps += [f"alter vip_{key} acmag=0.5", f"alter vin_{key} acmag=-0.5",
                  f"alter vo_{key} acmag=1", f"alter vo_{key} acphase=90"]
    return steps


def quadrature_figures(keys, run):
    """Gm and output conductance of each instance from the output currents of one quadrature sweep point."""
    entry = {}
    for key in keys:
        current = run.get(f"i(vo_{key})")
        if current is None or len(current) != 1 or not np.iscomplexobj(current):
            raise RuntimeError(f"quadrature run: no single complex output current of {key}")
        entry[key] = {"gm": float(np.real(current[0])), "g_out": float(-np.imag(current[0]))}
    return entry


def ab_differences(gm, sets):
    """a-to-b Gm differences of the gyrator cores of every set, in % of their mean."""
    differences = []
    for copy in range(sets):
        for first, second in AB_PAIRS:
            a, b = gm[f"{first}_{copy}"], gm[f"{second}_{copy}"]
            differences.append((a - b) / ((a + b) / 2) * 100)
    return differences


def band_figures(gm, sets):
    """a-to-b Gm sigma at band code 3, and sigma and mean of each band section's Gm over its main section's.

    gm maps band codes 0, 1 and 3 to the Gm of every copy. The sections
    drive the same outputs as the main section, so each section's Gm is the
    difference between two band codes.
    """
    keys = [f"{instance}_{copy}" for copy in range(sets) for instance, *_ in INSTANCES]
    table = {}
    for band in BANDS:
        missing = [key for key in keys if key not in gm.get(band, {})]
        if missing:
            raise RuntimeError(f"mismatch at band code {band}: no Gm for {', '.join(missing[:4])}")
        values = np.array([gm[band][key] for key in keys], dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise RuntimeError(f"mismatch at band code {band}: a copy with no positive Gm")
        table[band] = values
    section_a = (table[1] - table[0]) / table[0]
    section_b = (table[3] - table[1]) / table[0]

    differences = ab_differences(gm[3], sets)
    return {"gm_ab_sigma_band3_pct": float(np.std(differences, ddof=1)),
            "gm_ab_worst_band3_pct": float(np.max(np.abs(differences))),
            "section_a_sigma_pct": spread_pct(section_a, "section A over main"),
            "section_b_sigma_pct": spread_pct(section_b, "section B over main"),
            "section_a_ratio": float(np.mean(section_a)),
            "section_b_ratio": float(np.mean(section_b))}


def main():
    corner = Corner()
    entries = {}
    for band in BANDS:
        # one set's operating point at the band code seeds the sets
        single, _ = block_netlist(band=band)
        log = simulate(corner, f"mismatch_set_band{band}", f"gm operating point of one set, band code {band}",
                       "\n".join(single + [".control", "op", "print all", ".endc"]), filter_cells=False)
        seed = set_nodeset(lean_seed(printed_nodeset(log, f"mismatch_set_band{band}")), SETS)

        # a deck of its own for each band code, because a second operating point of the sets in one run
        # took four times the first; the decks differ only in the band parameter, so every copy keeps its draw
        lines, keys = block_netlist(SETS, band=band)
        # KLU solves the sets' operating point about ten times faster than the default sparse solver
        lines += [seed, ".options klu"]
        name = f"mismatch_band{band}"
        outputs = [f"i(vo_{key})" for key in keys]
        control = [".control", *quadrature_steps(keys), f"ac lin 1 {DRIVE_HZ:g} {DRIVE_HZ:g}",
                   f"wrdata {name}.dat {' '.join(outputs)}", ".endc"]
        simulate(corner, name, f"gm mismatch over {SETS} sets at code {MID_CODE}, band code {band}",
                 "\n".join(lines + control), filter_cells=False)
        entries[band] = quadrature_figures(keys, spice.read_wrdata(corner.folder / f"{name}.dat", outputs))

    gm = {band: {key: values["gm"] for key, values in entry.items()} for band, entry in entries.items()}
    report({**mismatch_figures(entries[0], SETS), **band_figures(gm, SETS)})


if __name__ == "__main__":
    main()
