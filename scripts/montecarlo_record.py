import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import montecarlo, trim  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
MIN_SAMPLES = 1000
DEFAULT_SEED = 7300
TRANSISTOR_ROWS = ("edge_mismatch", "function_mismatch")
TT_SAMPLE = re.compile(r"^tt sample (\d+)$")


def fail(message):
    sys.exit(f"montecarlo_record: {message}")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Model Monte Carlo of the trimmed filter at the three corners.")
    parser.add_argument("--table", action="append", required=True, metavar="CORNER=FILE",
                        help="model table of one corner, given once for each of " + ", ".join(CORNERS))
    parser.add_argument("--band-table", action="append", required=True, metavar="CORNER=FILE",
                        help="model table of band code 3 at one corner, given once for each corner")
    parser.add_argument("--sigmas", required=True, metavar="FILE", help="log of the mismatch bench")
    parser.add_argument("--transistor-values", required=True, metavar="FILE",
                        help="values.csv of a full sign-off run")
    parser.add_argument("--samples", type=int, default=MIN_SAMPLES, help=f"samples per corner, at least {MIN_SAMPLES}")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help="seed of the draw, the same at every corner")
    parser.add_argument("--csv", required=True, metavar="OUT")
    parser.add_argument("--plot", required=True, metavar="OUT")
    arguments = parser.parse_args(argv)

    if arguments.samples < MIN_SAMPLES:
        parser.error(f"--samples must be at least {MIN_SAMPLES}, got {arguments.samples}")
    arguments.tables = corner_files(parser, "--table", arguments.table)
    arguments.band_tables = corner_files(parser, "--band-table", arguments.band_table)
    return arguments


def corner_files(parser, option, entries):
    """CORNER=FILE entries of one option, one for each corner."""
    files = {}
    for entry in entries:
        corner, separator, path = entry.partition("=")
        if not separator or not path:
            parser.error(f"{option} takes CORNER=FILE, got {entry!r}")
        if corner not in CORNERS:
            parser.error(f"{option}: unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
        if corner in files:
            parser.error(f"{option}: {corner} is given twice")
        files[corner] = path
    missing = [corner for corner in CORNERS if corner not in files]
    if missing:
        parser.error(f"{option}: no table for {', '.join(missing)}")
    return {corner: files[corner] for corner in CORNERS}


def read_tables(paths, band=0):
    tables = {}
    for corner, path in paths.items():
        try:
            table = montecarlo.load_table(path)
        except (OSError, ValueError) as error:
            fail(f"table of {corner}: {error}")
        if table["corner"] != corner:
            fail(f"{path} is the table of corner {table['corner']!r}, given for {corner}")
        if table["band"] != band:
            fail(f"{path} is a table of band code {table['band']}, given for band code {band}")
        tables[corner if band == 0 else f"{corner} band {band}"] = table
    return tables


def read_sigmas(path):
    try:
        return montecarlo.read_sigmas(Path(path).read_text())
    except (OSError, ValueError) as error:
        fail(f"mismatch sigmas from {path}: {error}")


def transistor_samples(path):
    """Edge and mask margin of the transistor mismatch samples at tt, by sample number."""
    found = {row: {} for row in TRANSISTOR_ROWS}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            absent = [field for field in ("row", "where", "value") if field not in (reader.fieldnames or [])]
            if absent:
                fail(f"{path} has no column {', '.join(absent)}")
            for entry in reader:
                match = TT_SAMPLE.match(entry["where"] or "")
                if entry["row"] not in found or not match:
                    continue
                number = int(match.group(1))
                if number in found[entry["row"]]:
                    fail(f"{path} gives {entry['row']} of tt sample {number} twice")
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    fail(f"{path}: {entry['row']} of tt sample {number} is not a number: {entry['value']!r}")
                if not np.isfinite(value):
                    fail(f"{path}: {entry['row']} of tt sample {number} is {value}")
                found[entry["row"]][number] = value
    except OSError as error:
        fail(f"transistor values: {error}")

    for row, values in found.items():
        if len(values) < 2:
            fail(f"{path} holds {len(values)} {row} rows of tt samples, at least two are needed")
    return {row: np.array([values[number] for number in sorted(values)]) for row, values in found.items()}


def comparison(summary, transistors):
    edges, margins = transistors["edge_mismatch"], transistors["function_mismatch"]
    return [
        ("samples", summary["samples"], len(edges), ""),
        ("edge_mean", summary["edge_mean_khz"], float(np.mean(edges)), "kHz"),
        ("edge_sigma", summary["edge_sigma_khz"], float(np.std(edges, ddof=1)), "kHz"),
        ("edge_min", summary["edge_min_khz"], float(np.min(edges)), "kHz"),
        ("edge_max", summary["edge_max_khz"], float(np.max(edges)), "kHz"),
        ("mask_margin_min", summary["margin_min_db"], float(np.min(margins)), "dB"),
    ]


def cell(value):
    return f"{value:.5g}" if isinstance(value, float) else value


def write_csv(path, arguments, summaries, counts, compared):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/montecarlo_record.py\n")
        handle.write(f"# {arguments.samples} samples per corner, seed {arguments.seed} at every corner\n")
        for corner, table in arguments.tables.items():
            handle.write(f"# model table {corner}: {table}\n")
        for corner, table in arguments.band_tables.items():
            handle.write(f"# model table {corner}, band code 3: {table}\n")
        handle.write(f"# mismatch sigmas: {arguments.sigmas}\n")
        handle.write(f"# transistor values: {arguments.transistor_values}\n")
        writer = csv.writer(handle, lineterminator="\n")

        fields = list(next(iter(summaries.values())))
        writer.writerow(["corner", *fields])
        for corner, summary in summaries.items():
            writer.writerow([corner, *(cell(summary[field]) for field in fields)])

        writer.writerow([])
        writer.writerow(["figure_tt", "model", "transistors", "unit"])
        for name, model, transistors, unit in compared:
            writer.writerow([name, cell(model), cell(transistors), unit])

        writer.writerow([])
        writer.writerow(["code", *summaries])
        for code in range(trim.CODES):
            if any(counts[corner][code] for corner in summaries):
                writer.writerow([code, *(int(counts[corner][code]) for corner in summaries)])


def plot(path, edges, transistor_edges):
    figure, axes = plt.subplots(figsize=(7, 4))
    low = min(montecarlo.EDGE_MIN_KHZ - 0.05, *(np.min(values) for values in edges.values()))
    high = max(montecarlo.EDGE_MAX_KHZ + 0.05, *(np.max(values) for values in edges.values()))
    bins = np.linspace(low, high, 81)
    for corner, values in edges.items():
        axes.hist(values, bins=bins, histtype="step", label=corner)
    for limit in (montecarlo.EDGE_MIN_KHZ, montecarlo.EDGE_MAX_KHZ):
        axes.axvline(limit, color="grey", lw=0.8, ls="--")
    axes.plot(transistor_edges, np.zeros(len(transistor_edges)), "|", color="black", markersize=14,
              clip_on=False, label="transistor samples, tt")
    axes.set_xlabel("-1 dB edge after trim (kHz)")
    axes.set_ylabel("samples")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv):
    arguments = parse_arguments(argv)
    tables = read_tables(arguments.tables) | read_tables(arguments.band_tables, band=3)
    sigmas = read_sigmas(arguments.sigmas)
    transistors = transistor_samples(arguments.transistor_values)

    summaries, counts, edges = {}, {}, {}
    for corner, table in tables.items():
        samples = montecarlo.run_corner(table, sigmas, arguments.samples, arguments.seed)
        summaries[corner] = montecarlo.summarize(samples)
        counts[corner] = montecarlo.code_counts(samples)
        if corner in CORNERS:
            edges[corner] = np.array([sample.edge_khz for sample in samples])
    compared = comparison(summaries["tt"], transistors)

    write_csv(arguments.csv, arguments, summaries, counts, compared)
    plot(arguments.plot, edges, transistors["edge_mismatch"])

    print(f"montecarlo_record: {arguments.samples} samples per corner, seed {arguments.seed}")
    for corner, summary in summaries.items():
        print(f"  {corner}: edge {summary['edge_mean_khz']:.4f} kHz, sigma {summary['edge_sigma_khz']:.4f} kHz, "
              f"{summary['edge_min_khz']:.4f} to {summary['edge_max_khz']:.4f} kHz, "
              f"mask margin min {summary['margin_min_db']:.3f} dB, codes {summary['code_min']} to "
              f"{summary['code_max']} (mostly {summary['code_mode']}), yield {summary['yield_pct']:.1f} %, "
              f"{summary['trim_failures']} trim failures")
    for name, model, transistor, unit in compared:
        print(f"  tt {name}: model {cell(model)}, transistors {cell(transistor)} {unit}".rstrip())
    print(f"  written to {arguments.csv} and {arguments.plot}")

    failing = [corner for corner, summary in summaries.items()
               if summary["yield_pct"] < 100.0 or summary["trim_failures"]]
    if failing:
        for corner in failing:
            summary = summaries[corner]
            print(f"  FAIL {corner}: yield {summary['yield_pct']:.1f} % (100 % required), "
                  f"{summary['trim_failures']} trim failures (none allowed)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
