import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
import wholefilter  # noqa: E402
from model import measure  # noqa: E402

TONES = ((1e3, 4), (4e3, 12), (7e3, 21))


def python_expression(text):
    """The source expression with ngspice's (time < END ? A : B) written as python's conditional."""
    if not text.startswith("(time < "):
        return text
    condition, _, rest = text[1:-1].partition(" ? ")
    term, _, other = rest.partition(" : ")
    return f"(({term}) if {condition} else ({python_expression(other)}))"


def drive(expression, time):
    scale, _, body = expression.partition("*")
    code = compile(f"{scale}*{python_expression(body)}", "drive", "eval")
    return np.array([eval(code, {"sin": math.sin, "time": float(moment)}) for moment in np.atleast_1d(time)])


def sequence_record(gains_db, step=2e-7):
    expression, ends = wholefilter.tone_sequence(TONES, 0.1)
    time = np.arange(0.0, ends[-1] + step / 2, step)
    vin = 2 * drive(expression, time)
    vout = np.zeros_like(time)
    start = 0.0
    for (frequency, _), end, gain_db in zip(TONES, ends, gains_db):
        inside = (time >= start) & (time <= end)
        vout[inside] = 10 ** (gain_db / 20) * 0.1 * np.sin(2 * np.pi * frequency * (time[inside] - start))
        start = end
    return time, vout, vin, ends


def test_sequence_has_each_tone_in_turn_and_no_step():
    expression, ends = wholefilter.tone_sequence(TONES, 0.1)
    assert ends == pytest.approx([4e-3, 7e-3, 10e-3])
    time = np.array([0.25e-3, 4e-3 + 1 / 16e3, 7e-3 + 1 / 28e3])
    assert drive(expression, time) == pytest.approx([0.05, 0.05, 0.05], abs=1e-9)
    around = np.array([4e-3 - 1e-9, 4e-3 + 1e-9, 7e-3 - 1e-9, 7e-3 + 1e-9])
    assert np.max(np.abs(drive(expression, around))) < 1e-5


def test_sequence_refuses_a_broken_period():
    with pytest.raises(ValueError):
        wholefilter.tone_sequence(((1e3, 2.5),), 0.1)
    with pytest.raises(ValueError):
        wholefilter.tone_sequence(((0.0, 2),), 0.1)


def test_tone_gain_reads_each_segment_in_either_order():
    for gains in ((-6.0, -9.5, -12.0), (-12.0, -9.5, -6.0)):
        time, vout, vin, ends = sequence_record(gains)
        found = [measure.tone_gain_db(time, vout, vin, frequency, end, periods // 2)
                 for (frequency, periods), end in zip(TONES, ends)]
        assert found == pytest.approx(gains, abs=0.01)
        assert measure.spread_db(found) == pytest.approx(6.0, abs=0.02)


def test_tone_gain_refuses_missing_input():
    time, vout, vin, ends = sequence_record((-6.0, -6.0, -6.0))
    with pytest.raises(ValueError):
        measure.tone_gain_db(time, vout, np.zeros_like(vin), 1e3, ends[0], 2)
    with pytest.raises(ValueError):
        measure.tone_gain_db(time, vout, vin, 1e3, ends[-1] * 2, 2)
    with pytest.raises(ValueError):
        measure.tone_gain_db(time[:10], vout[:10], vin[:10], 1e3, time[9], 2)
    with pytest.raises(ValueError):
        measure.tone_gain_db(time, vout, vin[:-1], 1e3, ends[0], 2)


def test_spread_is_largest_less_smallest():
    assert measure.spread_db([-7.4, -8.4, -7.5]) == pytest.approx(1.0)
    assert measure.spread_db([-8.4, -7.4]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        measure.spread_db([-7.4])
    with pytest.raises(ValueError):
        measure.spread_db([-7.4, math.nan])
    with pytest.raises(ValueError):
        measure.spread_db(["x", -7.4])


HEADER = """* ss
.lib models mos_ss
.option seed=1 reltol=1e-4
.temp -20
.param vdd=1.08
"""


def fake_corner(tmp_path, header=HEADER):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path / "run"),
               "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20"}
    return corner.Corner(environ)


def test_trim_condition_keeps_process_and_moves_temperature_and_supply(tmp_path):
    held = fake_corner(tmp_path)
    tester = held.at(27.0, 1.2, "trim")
    text = tester.header.read_text()
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text and ".lib models mos_ss" in text
    assert ".temp -20" not in text and "vdd=1.08" not in text
    assert (tester.temp, tester.vdd) == (27.0, 1.2)
    assert tester.folder == held.folder / "trim" and (tester.folder / ".spiceinit").is_file()
    assert held.header.read_text() == HEADER
    assert held.at(-20.0, 1.08, "trim") is held


def test_trim_condition_refuses_a_header_without_its_lines(tmp_path):
    held = fake_corner(tmp_path, HEADER.replace(".temp -20\n", ""))
    with pytest.raises(RuntimeError):
        held.at(27.0, 1.2, "trim")


def test_highest_rate_falls_between_the_tested_rates():
    rates = [24e3, 48e3, 96e3, 192e3]
    assert measure.highest_rate_hz(rates, [0.31, 0.29, 0.25, 0.15], 0.2) == pytest.approx(96e3 * 2 ** 0.5, rel=1e-9)
    assert measure.highest_rate_hz(rates[::-1], [0.15, 0.25, 0.29, 0.31], 0.2) == pytest.approx(96e3 * 2 ** 0.5)
    assert measure.highest_rate_hz(rates, [0.31, 0.1, 0.25, 0.15], 0.2) == pytest.approx(24e3 * 2 ** (11 / 21))


def test_highest_rate_refuses_what_it_cannot_bound():
    with pytest.raises(ValueError):
        measure.highest_rate_hz([24e3, 48e3], [0.3, 0.25], 0.2)
    with pytest.raises(ValueError):
        measure.highest_rate_hz([24e3, 48e3], [0.1, 0.05], 0.2)
    with pytest.raises(ValueError):
        measure.highest_rate_hz([24e3, 48e3], [0.3], 0.2)
    with pytest.raises(ValueError):
        measure.highest_rate_hz([24e3, -48e3], [0.3, 0.1], 0.2)
