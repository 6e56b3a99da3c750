import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from netlists import require_extracted_deck  # noqa: E402

BAND_CODES = (0, 1, 2, 3)
MARKER = re.compile(r"^operating point at band code (\d+)\s*$")
FALLBACK = spice.LOG_FAILURES[0][0]


def band_sections(text):
    """The log's lines before the first band code and the lines of each band code's .op, by code."""
    sections = {}
    preamble = []
    current = preamble
    for line in text.splitlines():
        match = MARKER.match(line)
        if match:
            code = int(match.group(1))
            if code in sections:
                raise RuntimeError(f"log starts band code {code} twice")
            current = sections[code] = []
        else:
            current.append(line)
    if list(sections) != list(BAND_CODES):
        raise RuntimeError(f"log holds band codes {list(sections)}, expected {list(BAND_CODES)} in order")
    return preamble, sections


def converged(lines):
    """1 when an .op converged, 0 when ngspice fell back to a transient; any other failure in its log raises."""
    fell_back = any(FALLBACK.search(line) for line in lines)
    spice.check_log("\n".join(line for line in lines if not FALLBACK.search(line)))
    return 0 if fell_back else 1


def figures(text):
    preamble, sections = band_sections(text)
    spice.check_log("\n".join(preamble))
    found = {}
    for code, lines in sections.items():
        found[f"op_band{code}"] = converged(lines)
        body = "\n".join(lines)
        spice.printed_value(body, f"idd_band{code}_ua")
        spice.printed_value(body, f"out_band{code}_mv")
    found["op_converged"] = min(found.values())
    return found


if __name__ == "__main__":
    parser = argparse.ArgumentParser(allow_abbrev=False)
    parser.add_argument("--extracted-core", action="store_true", help="refuse a run on the schematic gyrator")
    arguments = parser.parse_args()

    text = spice.run_log(os.environ)
    if arguments.extracted_core:
        require_extracted_deck(os.environ)
    for name, value in figures(text).items():
        print(f"{name} = {value}")
