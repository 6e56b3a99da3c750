import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import spice  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("check_log: SIGNOFF_DIR unset")
log = Path(folder) / "run.log"
if not log.is_file():
    sys.exit(f"check_log: no ngspice log at {log}")
spice.check_log(log.read_text(errors="replace"))
