import re
import subprocess
from pathlib import Path

import numpy as np

TIMEOUT_S = 1800

LOG_FAILURES = (
    (re.compile(r"Transient op started"), "operating point failed and ngspice substituted a transient"),
    (re.compile(r"\berror\b", re.IGNORECASE), "error reported"),
    (re.compile(r"simulation\(s\) aborted"), "simulation aborted"),
)


def read_wrdata(path, columns):
    """Read a wrdata file written with `set wr_singlescale` and `set wr_vecnames`.

    The first line names the scale and then every column. A complex vector is
    written as two columns of the same name (real, imaginary) and is returned
    as one complex array. columns lists the vector names expected after the
    scale, in order. The result maps the scale name and each vector name to
    its array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0]
    groups = []
    for name in header[1:]:
        if groups and groups[-1][0] == name and groups[-1][1] == 1:
            groups[-1][1] = 2
        else:
            groups.append([name, 1])
    found = [name for name, _ in groups]
    if found != list(columns):
        raise ValueError(f"{path}: header names {found}, expected {list(columns)}")

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.empty((len(rows), len(header)))
    for index, fields in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(f"{path}: data line {index + 2} has {len(fields)} fields, header has {len(header)}")
        try:
            data[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: non-numeric field on data line {index + 2}: {' '.join(fields)}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in data")

    result = {header[0]: data[:, 0]}
    column = 1
    for name, width in groups:
        if width == 2:
            result[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            result[name] = data[:, column]
        column += width
    return result


def run_log(environ):
    """Text of the ngspice log that signoff leaves in the run folder of a deck."""
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR unset, not run by signoff")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"no ngspice log at {log}")
    return log.read_text(errors="replace")


class OperatingPointFailed(RuntimeError):
    """ngspice found no operating point and fell back to a transient."""


def check_log(text):
    """Raise RuntimeError when an ngspice log shows a failed run, OperatingPointFailed for a lost operating point."""
    for number, line in enumerate(text.splitlines(), start=1):
        for index, (pattern, reason) in enumerate(LOG_FAILURES):
            if pattern.search(line):
                error = OperatingPointFailed if index == 0 else RuntimeError
                raise error(f"ngspice log line {number}: {reason}: {line.strip()}")


def printed_value(text, name):
    """The one value that an ngspice log prints as NAME = VALUE."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise RuntimeError(f"log prints {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"log prints {name} as {found[0]!r}, not a number") from None
    if not np.isfinite(value):
        raise RuntimeError(f"log prints {name} as {found[0]}")
    return value


def run_ngspice(deck_path, cwd, command=("stdbuf", "-oL", "ngspice", "-b"), timeout=TIMEOUT_S):
    """Run a deck in batch mode, keep the log beside it as DECK.log and check it.

    Returns the log text.
    """
    deck = Path(deck_path).resolve()
    if not deck.is_file():
        raise FileNotFoundError(f"deck not found: {deck}")
    log = deck.with_suffix(".log")

    # a time limit is the only guard against a hung simulator, so it is generous
    try:
        with open(log, "w") as handle:
            completed = subprocess.run([*command, str(deck)], cwd=cwd, stdout=handle,
                                       stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice did not finish {deck.name} within {timeout} s, log {log}") from None

    text = log.read_text(errors="replace")
    check_log(text)
    if completed.returncode != 0:
        raise RuntimeError(f"ngspice exited with {completed.returncode} on {deck.name}, log {log}")
    return text
