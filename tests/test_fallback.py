import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import wholefilter  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
LEAF_CELLS = ("gm", "cmfb", "bias", "trim", "gyrator")

# newton alone with three iterations cannot solve the filter, so ngspice falls back to a transient
FORCED = ".options noopiter gminsteps=0 srcsteps=0 itl1=3"


def typical_header(folder, forced):
    lines = [f".lib {KIT / 'cornerMOSlv.lib'} mos_tt", f".lib {KIT / 'cornerRES.lib'} res_typ",
             f".lib {KIT / 'cornerCAP.lib'} cap_typ", ".temp 27", ".param vdd=1.2"]
    if forced:
        lines.append(FORCED)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def leaf_netlist(folder):
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAF_CELLS))
    return path


def run_corner(folder, forced):
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(typical_header(folder, forced)),
               "SIGNOFF_NETLIST": str(leaf_netlist(folder)), "SIGNOFF_DIR": str(folder),
               "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    return corner.Corner(environ), environ


def run_response_deck(folder, forced):
    """The response deck as a plain run, then its post script on the log."""
    bench, environ = run_corner(folder, forced)
    deck = (ROOT / "benches" / "response.sp").read_text().splitlines()
    includes = [f".include {bench.header}", f".include {bench.netlist}"]
    deck = [deck[0], *includes, *(line.replace("cells/", f"{ROOT}/cells/") for line in deck[1:])]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "response_post.py")], cwd=ROOT,
                          env={**os.environ, **environ}, capture_output=True, text=True)


def test_response_deck_passes_when_op_converges(tmp_path):
    result = run_response_deck(tmp_path, forced=False)
    assert result.returncode == 0, result.stderr
    assert "mask_margin_db = " in result.stdout


def test_response_deck_fails_on_op_fallback(tmp_path):
    result = run_response_deck(tmp_path, forced=True)
    assert "Transient op started" in (tmp_path / "run.log").read_text()
    assert result.returncode != 0
    assert "transient" in result.stderr


def test_command_bench_fails_on_op_fallback(tmp_path):
    bench, _ = run_corner(tmp_path, forced=True)
    with pytest.raises(RuntimeError, match="transient"):
        wholefilter.filter_response(bench, wholefilter.MID_CODE, "forced")


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        corner.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path)})
