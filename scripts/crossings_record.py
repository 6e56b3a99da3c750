import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice's own statistics (Stack = 0 bytes) start with a capital and are no figures
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?i:nan|inf))(?:\s|$)")
SUMMARY = re.compile(r"^\S+ \S+( \S+=\S+)*: \w+=\S+(, \w+=\S+)*( and \d+ more)?$")
ROW = re.compile(r"^row (\S+), ([^:]+):")
CONDITIONS = re.compile(r"^\* run at (.+)$")
LOGS = ("run.log", "post.log", "command.log")


def stretch_rows(config, seen=()):
    """Names of the stretch rows of a configuration and every file that it includes."""
    path = ROOT / config
    if path in seen:
        raise RuntimeError(f"{config} includes itself")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    names = {row["name"] for row in data.get("spec", []) if row.get("stretch")}
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        names |= stretch_rows(included, (*seen, path))
    return names


def read_run(folder, name):
    """Command, exit status, terminal output, figures and rows of one signoff sim run."""
    crossing, bench = name.split("/")
    run = {"name": name, "crossing": crossing, "bench": bench, "cases": {}, "rows": [], "conditions": None,
           "messages": []}
    command = folder / "command"
    run["command"] = command.read_text().strip() if command.is_file() else None
    status = folder / "status"
    text = status.read_text().strip() if status.is_file() else ""
    run["status"] = int(text) if re.fullmatch(r"-?\d+", text) else None
    output = folder / "output"
    lines = output.read_text(errors="replace").splitlines() if output.is_file() else []
    lines = [line.replace(f"{ROOT}/", "").rstrip() for line in lines]

    statuses = {}
    for line in lines:
        row = ROW.match(line)
        if row:
            statuses[row.group(1)] = row.group(2)
        if not line or line.startswith("Not a sign-off") or SUMMARY.match(line):
            continue
        if row and row.group(2).startswith("met"):
            continue
        run["messages"].append(line)

    cases = folder / "sim" / "spec" / bench
    for case in sorted(path for path in cases.glob("*") if path.is_dir()):
        figures = {}
        for log in LOGS:
            path = case / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    figures.setdefault(match.group(1), []).append(match.group(2))
        run["cases"][case.name] = figures
        deck = case / "run.sp"
        if deck.is_file() and run["conditions"] is None:
            match = CONDITIONS.match(deck.read_text(errors="replace").splitlines()[0])
            if match:
                run["conditions"] = match.group(1)

    views = {}
    for netlist in sorted((folder / "sim" / "netlists").glob("*.spice")):
        cell, _, kind = netlist.name.partition(".")
        views.setdefault("schematic" if kind.startswith("schematic") else "extracted", []).append(cell)
    run["netlists"] = "; ".join(f"{', '.join(cells)} {view}" for view, cells in sorted(views.items(), reverse=True))

    values = folder / "sim" / "spec" / "values.csv"
    if values.is_file():
        with open(values, newline="") as handle:
            for entry in csv.DictReader(handle):
                run["rows"].append((entry["row"], entry["where"], entry["value"],
                                    statuses.get(entry["row"], "no status printed")))

    problems = []
    if run["command"] is None:
        problems.append("no command recorded for this run")
    if run["status"] is None:
        problems.append("no exit status recorded, so the run did not finish")
    elif run["status"] != 0 and not run["messages"]:
        problems.append(f"signoff sim exited with {run['status']} and printed no reason")
    if not run["cases"]:
        problems.append("no run folder left by signoff sim")
    run["passed"] = run["status"] == 0 and not problems
    run["messages"] = problems + run["messages"]
    return run


# a figure has moved when it changed by more than this share of the larger magnitude of before and after
MOVED_SHARE = 0.05
# a change is judged against at least this share of the figure's largest magnitude over every folder of both
# records, so a figure that crosses zero in one folder (an offset of a few uV) is not listed as a move
MOVED_FLOOR = 0.1
# largest moves listed for each bench
MOVED_MOST = 12


def read_figures(text):
    """Figures section of a record typed out by this script: {bench: {figure: {column: cell}}}."""
    start = text.find("\nFigures\n-------\n")
    if start < 0:
        raise ValueError("the earlier record has no Figures section")
    lines = text[start:].splitlines()[4:]
    tables, bench, row = {}, None, None
    for index, line in enumerate(lines):
        underline = lines[index + 1] if index + 1 < len(lines) else ""
        if line.strip() and underline and set(underline) == {"~"}:
            bench, row = line.strip(), None
            tables[bench] = []
        elif line.startswith("   * - ") or line == "   * -":
            if bench is None:
                raise ValueError("the earlier record has a table row before any bench heading")
            row = [unescape(line[len("   * - "):])]
            tables[bench].append(row)
        elif (line.startswith("     - ") or line == "     -") and row is not None:
            row.append(unescape(line[len("     - "):]))
    figures = {}
    for bench, rows in tables.items():
        figures[bench] = {}
        if not rows:
            continue
        columns, *rows = rows
        for row in rows:
            if len(row) != len(columns):
                raise ValueError(f"the earlier record's row {row[0]} of {bench} has {len(row) - 1} cells "
                                 f"for {len(columns) - 1} columns")
            figures[bench][row[0]] = dict(zip(columns[1:], row[1:]))
    return figures


def moved(before, after):
    """Figures that moved by more than MOVED_SHARE between two records, the largest first in each bench:
    rows of bench, figure, column, before, after, and the number of figures compared."""
    rows, compared = [], 0
    for bench, names in after.items():
        found = []
        for name, cells in names.items():
            earlier = before.get(bench, {}).get(name, {})
            pairs = []
            for column, cell in cells.items():
                try:
                    pairs.append((column, float(cell), float(earlier.get(column)), earlier.get(column), cell))
                except (TypeError, ValueError):
                    continue
            largest = max((max(abs(new), abs(old)) for _, new, old, _, _ in pairs), default=0.0)
            worst = None
            for column, new_value, old_value, old, cell in pairs:
                compared += 1
                scale = max(abs(new_value), abs(old_value), MOVED_FLOOR * largest)
                if scale == 0:
                    continue
                share = abs(new_value - old_value) / scale
                if share > MOVED_SHARE and (worst is None or share > worst[0]):
                    worst = (share, column, old, cell)
            if worst:
                found.append((worst[0], [bench, name, worst[1], worst[2], worst[3]]))
        found.sort(key=lambda entry: -entry[0])
        rows += [row for _, row in found[:MOVED_MOST]]
    return rows, compared


def number(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def plain(text):
    """Text for a table cell: an underscore that ends a word (tt_at_-20C) would make a reference, so it is escaped;
    literal text is kept as it is."""
    return text if text.startswith("``") else re.sub(r"_(?=[^A-Za-z0-9_]|$)", r"\\_", text)


def unescape(text):
    return text.replace("\\_", "_")


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            cell = plain(str(cell).replace("\n", " "))
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def literal(text):
    return f"``{text}``" if text else ""


def held_conditions(crossing):
    """Conditions of a held-code crossing, read from its name, as no deck of a command bench states them."""
    match = re.fullmatch(r"(\w+?)_at_(-?[\d.]+)C_([\d.]+)V", crossing)
    if not match:
        return "not read, no deck ran"
    corner, temp, vdd = match.groups()
    return f"process and passives of {corner}, {vdd} V, {temp} C, code held from 27 C and 1.2 V"


def document(runs, stretch, previous=None):
    crossings = list(dict.fromkeys(run["crossing"] for run in runs))
    conditions = {}
    for run in runs:
        if run["conditions"]:
            conditions.setdefault(run["crossing"], run["conditions"])
    failed = [run for run in runs if not run["passed"]]

    out = [".. typed out by scripts/crossings_record.py from build/crossings, which make crossings fills", "",
           "Crossings", "=========", ""]
    out += ["The locked corners pair ss transistors with rppd and MIM at wcs, 1.08 V and -20 C, and ff "
            "transistors with rppd and MIM at bcs, 1.32 V and 85 C. The specification's ranges also allow the "
            "crossings below, where the shortest testbench of each block is run once outside CI by "
            "``make crossings``. The crossings of passives against transistors are corners of "
            "``benches/crossings.toml``, which includes the sign-off configuration. Schematics are simulated "
            "with their estimated wire loads, and a drawn cell from its extraction once its layout is built. "
            "The netlists of each run are named in its row below.", ""]
    # band codes whose own code the noise runs printed (code_band3 and so on), besides band code 0
    bands = sorted({int(match.group(1)) for run in runs if run["bench"] == "noise" for figures in run["cases"].values()
                    for name in figures for match in [re.fullmatch(r"code_band(\d+)", name)] if match})
    others = " and ".join(str(band) for band in bands) or "none"
    out += ["The noise testbench also runs at both ends of temperature and supply for the process and "
            "passives of each locked corner (crossings named CORNER_at_TEMP_VDD), with the code that the trim at "
            "27 C and 1.2 V chose for each band code that it checks held there, as a part keeps its codes after "
            "the production trim. Its figures give the held edge, ripple and mask margin of band code 0 and of "
            f"band code{'s' if len(bands) > 1 else ''} {others} (``edge_band3_khz`` and so on) with their codes.", ""]
    out += table(["crossing", "conditions"],
                 [[crossing, conditions.get(crossing, held_conditions(crossing))] for crossing in crossings])

    out += ["Runs", "----", ""]
    out += ["A run passes when ``signoff sim`` exits with 0, which it does only when every binding row that it "
            "judged is met. Each command is given exactly as it was run from the project's root.", ""]
    out += table(["bench", "crossing", "result", "netlists", "command"],
                 [[run["bench"], run["crossing"], "PASS" if run["passed"] else "FAIL", run["netlists"],
                   literal(run["command"])] for run in runs], widths=[10, 18, 6, 22, 44])

    out += ["Failures", "--------", ""]
    if not failed:
        out += ["Every run passed.", ""]
    for run in failed:
        status = "no exit status" if run["status"] is None else f"exit status {run['status']}"
        out += [plain(f"{run['bench']} at {run['crossing']} ({status}):"), ""]
        out += [f"- {literal(message)}" for message in run["messages"]] + [""]

    out += ["Rows", "----", ""]
    out += ["Rows of the sign-off configuration that these testbenches carry, as ``signoff sim`` judged them at "
            "each crossing. A stretch row is printed and gates nothing.", ""]
    rows = [[run["bench"], name, "stretch" if name in stretch else "binding", where, number(value), status]
            for run in runs for name, where, value, status in run["rows"]]
    out += table(["bench", "row", "kind", "where", "value", "status"], rows) if rows else ["No row was judged.", ""]

    figures = {}
    for bench in dict.fromkeys(run["bench"] for run in runs):
        columns = {}
        for run in runs:
            if run["bench"] == bench:
                columns.update(run["cases"])
        names = list(dict.fromkeys(name for figures in columns.values() for name in figures))
        figures[bench] = {name: {case: ", ".join(number(value) for value in columns[case].get(name, []))
                                 for case in columns} for name in names}

    out += ["What moved", "----------", ""]
    if previous is None:
        out += ["No earlier record was at this place, so nothing was compared.", ""]
    else:
        rows, compared = moved(previous, figures)
        out += [f"This record against the one that it replaced, for the same bench, figure and run folder "
                f"({compared} figures compared; folders and figures in only one of the two are not). Listed is "
                f"each figure that moved by more than {MOVED_SHARE:.0%} of the larger of its two values in some "
                f"folder, or of {MOVED_FLOOR:.0%} of its largest value in any folder where that is larger, with "
                f"the folder where it moved most, at most {MOVED_MOST} for each bench, the largest first.", ""]
        out += table(["bench", "figure", "folder", "before", "after"], rows) if rows else ["No figure moved.", ""]

    out += ["Figures", "-------", ""]
    out += ["Every figure that each run printed, four significant digits, one column for each run folder. "
            "An empty cell means that the run printed no such figure.", ""]
    for bench, names in figures.items():
        out += [bench, "~" * len(bench), ""]
        if not names:
            out += ["No figure was printed.", ""]
            continue
        columns = list(next(iter(names.values())))
        out += table(["figure", *columns], [[name, *cells.values()] for name, cells in names.items()])
    return "\n".join(out).rstrip() + "\n", failed


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: crossings_record.py CONFIG BUILD_FOLDER RECORD")
    config, folder, record = argv[1], Path(argv[2]), Path(argv[3])
    listing = folder / "runs"
    if not listing.is_file():
        sys.exit(f"crossings_record: no run list at {listing}")
    names = listing.read_text().split()
    if not names:
        sys.exit(f"crossings_record: {listing} lists no run")
    malformed = [name for name in names if name.count("/") != 1]
    if malformed:
        sys.exit(f"crossings_record: run names not CROSSING/BENCH: {' '.join(malformed)}")

    previous = None
    if record.is_file():
        try:
            previous = read_figures(record.read_text())
        except ValueError as error:
            sys.exit(f"crossings_record: {record}: {error}; move it away to start a new record")
    runs = [read_run(folder / name, name) for name in names]
    text, failed = document(runs, stretch_rows(config), previous)
    record.write_text(text)
    print(f"crossings_record: {len(runs)} runs, {len(failed)} failed, written to {record}")
    for run in failed:
        print(f"  FAIL {run['name']}: {run['messages'][0]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
