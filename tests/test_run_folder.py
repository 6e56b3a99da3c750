import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SKIPPED = {".git", ".venv", "__pycache__", ".pytest_cache"}


def snapshot(folder, leave_out=None):
    """Path, size and modification time of every file below folder, except below leave_out."""
    found = {}
    for directory, subfolders, files in os.walk(folder):
        subfolders[:] = [name for name in subfolders if name not in SKIPPED
                         and Path(directory, name) != leave_out]
        for name in files:
            path = Path(directory, name)
            status = path.stat()
            found[path] = (status.st_size, status.st_mtime_ns)
    return found


def test_a_command_bench_writes_only_into_its_run_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text(".temp -20\n.param vdd=1.08\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    environ = dict(os.environ, SIGNOFF_CORNER="slow_cold", SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(run),
                   SIGNOFF_VDD="1.08", SIGNOFF_TEMP="-20")
    before = snapshot(ROOT), snapshot(tmp_path, leave_out=run)

    result = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "small_bench.py")], cwd=ROOT,
                            env=environ, capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    # 1 kHz is 6.28 times the 159 Hz corner: -10 log10(1 + 6.28^2) = -16.07 dB
    assert "gain_1k_corner_db = -16.07" in result.stdout and "gain_1k_trim_db = -16.07" in result.stdout
    assert (run / "corner.dat").is_file() and (run / "trim" / "trim.dat").is_file()
    assert (snapshot(ROOT), snapshot(tmp_path, leave_out=run)) == before
