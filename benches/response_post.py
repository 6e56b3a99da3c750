import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from corner import report  # noqa: E402
from netlists import require_extracted_deck  # noqa: E402
from wholefilter import response_figures  # noqa: E402

parser = argparse.ArgumentParser(allow_abbrev=False)
parser.add_argument("--extracted-core", action="store_true", help="refuse a run on the schematic gyrator")
arguments = parser.parse_args()

spice.check_log(spice.run_log(os.environ))
if arguments.extracted_core:
    require_extracted_deck(os.environ)
folder = Path(os.environ["SIGNOFF_DIR"])
data = spice.read_wrdata(folder / "response.dat", ["gain"])
report(response_figures(data["frequency"], data["gain"]))
