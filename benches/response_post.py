import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from filterbench import report, response_figures  # noqa: E402

folder = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("response_post: SIGNOFF_DIR unset"))
spice.check_log((folder / "run.log").read_text(errors="replace"))
data = spice.read_wrdata(folder / "response.dat", ["gain"])
report(response_figures(data["frequency"], data["gain"]))
