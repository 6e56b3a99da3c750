import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402
from corner import report  # noqa: E402
from wholefilter import response_figures  # noqa: E402

spice.check_log(spice.run_log(os.environ))
folder = Path(os.environ["SIGNOFF_DIR"])
data = spice.read_wrdata(folder / "response.dat", ["gain"])
report(response_figures(data["frequency"], data["gain"]))
