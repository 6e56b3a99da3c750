import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import netlists  # noqa: E402

PORTS = "in_p in_n mid_p mid_n smid_p smid_n sin_p sin_n vcm ib_fwd ib_back cb_fwd cb_back vdd vss"

# a flat core as an extraction writes it: devices, units and wiring capacitors with trailing remarks
EXTRACTED = (ROOT / "tests" / "cases" / "gyrator_extracted.spice").read_text()

SCHEMATIC = f"""* gyrator
.subckt gyrator {PORTS}
xgm_fwd in_p in_n mid_p mid_n cmc_fwd ib_fwd vdd vss gm lrd=550u
xcmid_a1 mid_p mid_n cap_cmim w=29.22u l=29.22u
cw_mid_p mid_p vss 10f
.ends gyrator
"""


def view(text):
    return netlists.core_view(*netlists.subckt(text, "gyrator", "test"), "test")


def test_extracted_core_units_and_wiring():
    core = view(EXTRACTED)
    assert core["extracted"]
    assert core["mims"] == [("mid_p", "mid_n", "29.22", "29.22"), ("mid_n", "mid_p", "29.22", "29.22")]
    values = {(a, b): value for a, b, value in core["wires"]}
    assert values[("mid_p", "mid_n")] == pytest.approx(2e-15)
    assert values[("mid_p", "vss")] == pytest.approx(8e-15)
    assert values[("in_p", "xgm_fwd_srcp")] == pytest.approx(0.4e-15)


def test_schematic_core_is_not_taken_for_an_extraction():
    assert not view(SCHEMATIC)["extracted"]
    assert not netlists.schematic_core()["extracted"]


class FakeCorner:
    def __init__(self, path):
        self.netlist = path


def test_extracted_core_is_required(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    with pytest.raises(RuntimeError, match="schematic"):
        netlists.require_extracted_core(FakeCorner(path))
    path.write_text(EXTRACTED)
    assert netlists.require_extracted_core(FakeCorner(path))["extracted"]


def test_deck_run_folder_must_hold_the_extracted_core(tmp_path):
    with pytest.raises(FileNotFoundError, match="no netlist"):
        netlists.require_extracted_deck({"SIGNOFF_DIR": str(tmp_path)})
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR unset"):
        netlists.require_extracted_deck({})
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(RuntimeError, match="schematic"):
        netlists.require_extracted_deck({"SIGNOFF_DIR": str(tmp_path)})
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert netlists.require_extracted_deck({"SIGNOFF_DIR": str(tmp_path)})["extracted"]


@pytest.mark.parametrize("post", ["check_log.py", "startup_post.py", "overload_post.py", "response_post.py",
                                  "operating_point_post.py"])
def test_deck_posts_refuse_the_schematic_core(tmp_path, post):
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "clean.log").read_text())
    (tmp_path / "cells.spice").write_text(SCHEMATIC)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / post), "--extracted-core"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "is the schematic, not the extracted core" in result.stderr


def test_check_log_takes_a_clean_run_on_the_extracted_core(tmp_path):
    (tmp_path / "run.log").write_text((ROOT / "tests" / "cases" / "clean.log").read_text())
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "check_log.py"), "--extracted-core"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "0 subcircuits"),
    (EXTRACTED + EXTRACTED, "2 subcircuits"),
    (EXTRACTED.replace(".ends\n", ""), "no .ends"),
    (EXTRACTED.replace("8f **FLOATING", "eight"), "SPICE number"),
    (EXTRACTED.replace(" l=29.22u", ""), "without w and l"),
])
def test_garbled_core_netlists_fail(text, message):
    with pytest.raises((RuntimeError, ValueError), match=message):
        view(text)


def test_spice_numbers():
    assert netlists.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert netlists.spice_number("2.922e-05") == pytest.approx(2.922e-5)
    assert netlists.spice_number("3meg") == pytest.approx(3e6)
    assert netlists.spice_number("3m") == pytest.approx(3e-3)
    assert netlists.spice_number("10fF") == pytest.approx(1e-14)


def entry_without_devices():
    return {instance: {"gm": 1e-6, "g_out": 0.0, "c_out": 0.0, "c_in": 0.0}
            for instance, *_ in blocks.INSTANCES}


def test_extracted_wiring_reaches_the_ladder_nodes():
    mims = {size: 1e-12 for size in netlists.mim_sizes()}
    plain = blocks.node_capacitances(entry_without_devices(), mims, netlists.schematic_core())
    core = netlists.schematic_core()
    core["wires"] = [("mid_p", "mid_n", 4e-15), ("mid_p", "vss", 8e-15), ("in_p", "xgm_fwd_srcp", 2e-15)]
    wired = blocks.node_capacitances(entry_without_devices(), mims, core)

    # both cores: a differential 4 fF, a grounded 8 fF at a quarter, and 2 fF to an inner net at a quarter
    assert wired["C_mid"] - plain["C_mid"] == pytest.approx(2 * (4e-15 + 8e-15 / 4), rel=1e-9)
    assert wired["C_in"] - plain["C_in"] == pytest.approx(2e-15 / 4, rel=1e-9)
    assert wired["C_out"] - plain["C_out"] == pytest.approx(2e-15 / 4, rel=1e-9)
    assert wired["C2"] == pytest.approx(plain["C2"], rel=1e-12)


def test_floating_body_nets_are_counted_and_an_open_device_fails():
    body = ["X1 a b vss rppd l=27.5u w=0.5u", "C1 body vss 3f", "C2 body a 0.7f", "Rfloat0 body 0 1e15"]
    assert netlists.floating_nets(body, "case") == ["body"]
    with pytest.raises(RuntimeError, match="floats but is a terminal of X2"):
        netlists.floating_nets(body + ["X2 body c vss rppd l=27.5u w=0.5u"], "case")
    assert netlists.floating_nets(["X1 a b vss rppd l=27.5u w=0.5u", "R1 a 0 10k"], "case") == []


def test_gm_bias_diode_fills_the_default_length():
    text = """.subckt gm inp inn outp outn cmc ibias vdd vss lrd=875u ltail=14u
xbias ibias ibias vdd vdd sg13_lv_pmos w=3u l={ltail} as=1.02p ; comment
xtailp srcp ibias vdd vdd sg13_lv_pmos w=3u l={ltail}
.ends
"""
    assert netlists.gm_bias_diode(text) == "sg13_lv_pmos w=3u l=14u as=1.02p"


def test_gm_bias_diode_matches_the_cell():
    device = netlists.gm_bias_diode()
    cell = (ROOT / "cells" / "gm.spice").read_text()
    width = re.search(r"^xbias ibias ibias vdd vdd sg13_lv_pmos w=(\S+) ", cell, re.MULTILINE).group(1)
    length = re.search(r"^\.subckt gm .* ltail=(\S+)", cell, re.MULTILINE).group(1)
    assert device.startswith(f"sg13_lv_pmos w={width} l={length} ")


@pytest.mark.parametrize("text", [
    ".subckt gm a b lrd=1u\nxtailp srcp ibias vdd vdd sg13_lv_pmos w=3u l=14u\n.ends\n",
    ".subckt gm a b lrd=1u\nxbias ibias other vdd vdd sg13_lv_pmos w=3u l=14u\n.ends\n",
    ".subckt gm a b lrd=1u\nxbias ibias ibias vdd vdd sg13_lv_pmos w=3u l={ltail}\n.ends\n",
])
def test_gm_bias_diode_refuses_a_missing_or_garbled_mirror(text):
    with pytest.raises(RuntimeError):
        netlists.gm_bias_diode(text)
