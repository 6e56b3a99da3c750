import sys
from pathlib import Path

import numpy as np
import pytest

from model import spice

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "first_order_ac.dat"
COLUMNS = ["gain", "i(vout)"]


def copy_with(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


# wrdata files

def test_reads_single_scale_file():
    data = spice.read_wrdata(GOOD, COLUMNS)
    assert sorted(data) == ["frequency", "gain", "i(vout)"]
    np.testing.assert_array_equal(data["frequency"], [1.0, 10.0, 100.0, 1e3, 1e4])

    h = 1.0 / (1.0 + 1j * data["frequency"] / 1e3)
    assert not np.iscomplexobj(data["gain"])
    np.testing.assert_allclose(data["gain"], 20.0 * np.log10(np.abs(h)), rtol=1e-9)
    assert np.iscomplexobj(data["i(vout)"])
    np.testing.assert_allclose(data["i(vout)"], 1e-6 * h, rtol=1e-9)
    assert data["i(vout)"][3] == pytest.approx(0.5e-6 - 0.5e-6j, rel=1e-9)


def test_truncated_file_fails(tmp_path):
    text = GOOD.read_text()
    with pytest.raises(ValueError, match="data line 6 has 2 fields"):
        spice.read_wrdata(copy_with(tmp_path, text[:-40]), COLUMNS)
    with pytest.raises(ValueError, match="non-numeric"):
        spice.read_wrdata(copy_with(tmp_path, text[:-4]), COLUMNS)
    with pytest.raises(ValueError, match="no data"):
        spice.read_wrdata(copy_with(tmp_path, text.splitlines()[0] + "\n"), COLUMNS)
    with pytest.raises(ValueError, match="empty"):
        spice.read_wrdata(copy_with(tmp_path, "\n"), COLUMNS)


def test_garbled_file_fails(tmp_path):
    text = GOOD.read_text()
    with pytest.raises(ValueError, match="non-numeric field on data line 3"):
        spice.read_wrdata(copy_with(tmp_path, text.replace("-4.3427276863e-04", "-4.34272#6863e-04")), COLUMNS)
    with pytest.raises(ValueError, match="non-finite"):
        spice.read_wrdata(copy_with(tmp_path, text.replace("-4.3213737826e-02", "nan")), COLUMNS)
    with pytest.raises(ValueError, match="data line 4 has 5 fields"):
        spice.read_wrdata(copy_with(tmp_path, text.replace(" 1.0000000000e+02 ", " 1.0000000000e+02 0.0 ")), COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(tmp_path / "absent.dat", COLUMNS)
    with pytest.raises(FileNotFoundError):
        spice.read_wrdata(tmp_path, COLUMNS)


def test_header_mismatch_fails(tmp_path):
    with pytest.raises(ValueError, match="header names"):
        spice.read_wrdata(GOOD, ["gain"])
    with pytest.raises(ValueError, match="header names"):
        spice.read_wrdata(GOOD, ["i(vout)", "gain"])
    with pytest.raises(ValueError, match="header names"):
        spice.read_wrdata(GOOD, ["gain", "i(vout)", "i(vin)"])

    # a file written without wr_vecnames starts with data, which must not pass as a header
    headless = "\n".join(GOOD.read_text().splitlines()[1:]) + "\n"
    with pytest.raises(ValueError, match="header names"):
        spice.read_wrdata(copy_with(tmp_path, headless), COLUMNS)


# ngspice logs

def test_operating_point_fallback_fails():
    with pytest.raises(RuntimeError, match="line 11: operating point failed"):
        spice.check_log((CASES / "op_fallback.log").read_text())


def test_clean_log_passes():
    assert spice.check_log((CASES / "clean.log").read_text()) is None


@pytest.mark.parametrize("tail, reason", [
    (["Error: unknown subckt: xgm_src n1p n1n outp outn cmc ibias vdd vss gm"], "line 9: error reported"),
    (["doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-20: cause unrecorded.",
      "tran simulation(s) aborted"], "line 10: simulation aborted"),
])
def test_failed_run_fails(tail, reason):
    text = (CASES / "clean.log").read_text() + "\n".join(tail) + "\n"
    with pytest.raises(RuntimeError, match=reason):
        spice.check_log(text)


# batch runs, with a python script standing in for ngspice

FAKE_NGSPICE = """
import sys
deck = open(sys.argv[1]).read()
print(deck)
sys.exit(3 if "quit 3" in deck else 0)
"""


def run_fake(tmp_path, deck_text):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    deck = tmp_path / "bench.spice"
    deck.write_text(deck_text)
    return deck, spice.run_ngspice(deck, tmp_path, command=(sys.executable, str(script)))


def test_run_keeps_log_beside_deck(tmp_path):
    deck, text = run_fake(tmp_path, "* patgyr bench\nNo. of Data Rows : 201\n")
    assert "Data Rows" in text
    assert deck.with_suffix(".log").read_text() == text


def test_run_fails_on_log_or_exit(tmp_path):
    with pytest.raises(RuntimeError, match="operating point failed"):
        run_fake(tmp_path, "* patgyr bench\nNote: Transient op started\n")
    with pytest.raises(RuntimeError, match="exited with 3"):
        run_fake(tmp_path, "* patgyr bench\nquit 3\n")
    with pytest.raises(FileNotFoundError):
        spice.run_ngspice(tmp_path / "absent.spice", tmp_path)


# printed values

def test_printed_value_reads_the_named_line():
    text = "idle_ua = -9.402e+00\nbias_ratio = 1.000000e+00\n"
    assert spice.printed_value(text, "idle_ua") == pytest.approx(-9.402)
    assert spice.printed_value(text, "bias_ratio") == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", "idle = 3\n", "idle_ua = 1\nidle_ua = 2\n", "idle_ua = fast\n",
                                  "idle_ua = nan\n"])
def test_printed_value_fails_on_missing_repeated_or_garbled(text):
    with pytest.raises(RuntimeError):
        spice.printed_value(text, "idle_ua")


# run folder log

def test_run_log_reads_the_folder_log(tmp_path):
    (tmp_path / "run.log").write_text("idle_ua = 8.7\n")
    assert spice.run_log({"SIGNOFF_DIR": str(tmp_path)}) == "idle_ua = 8.7\n"


def test_run_log_fails_without_folder_or_log(tmp_path):
    with pytest.raises(RuntimeError):
        spice.run_log({})
    with pytest.raises(FileNotFoundError):
        spice.run_log({"SIGNOFF_DIR": str(tmp_path)})
