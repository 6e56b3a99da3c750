import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "overload_post.py"

spec = importlib.util.spec_from_file_location("overload_post", POST)
overload_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(overload_post)

F0 = 1e3
END_S = 2e-3


def tone_record(third_before, third_after, stop=7e-3, seed=3):
    """Output tone whose third harmonic changes at 2.5 ms, on a non-uniform time grid."""
    rng = np.random.default_rng(seed)
    t = np.concatenate([[1e-8], np.sort(rng.uniform(1e-8, stop, 12000)), [stop]])
    t = np.unique(np.concatenate([t, [END_S]]))
    w = 2.0 * math.pi * F0 * t
    third = np.where(t < 2.5e-3, third_before, third_after)
    v = 0.035 * np.sin(w) + third * np.sin(3 * w + 0.4) + 0.0002 * np.sin(2 * w)
    envelope = np.where(t < END_S, 0.15, 0.05)
    return t, v, envelope


def expected_thd(third):
    return 10.0 * math.log10((third**2 + 0.0002**2) / 0.035**2)


# overload end

def test_overload_end_at_the_step():
    t, _, envelope = tone_record(0.0, 0.0)
    assert overload_post.overload_end_s(t, envelope) == pytest.approx(END_S, abs=1e-12)


def test_overload_end_after_a_ramp():
    t = np.linspace(0.0, 7e-3, 7001)
    envelope = np.interp(t, [0.0, 1.5e-3, 2.5e-3, 7e-3], [0.15, 0.15, 0.05, 0.05])
    assert overload_post.overload_end_s(t, envelope) == pytest.approx(2.5e-3, abs=1e-9)


def test_overload_end_rejects_records_without_a_fall():
    t = np.linspace(0.0, 7e-3, 701)
    with pytest.raises(ValueError, match="never changes"):
        overload_post.overload_end_s(t, np.full_like(t, 0.05))
    with pytest.raises(ValueError, match="must fall"):
        overload_post.overload_end_s(t, np.where(t < END_S, 0.01, 0.05))
    with pytest.raises(ValueError, match="not positive"):
        overload_post.overload_end_s(t, np.where(t < END_S, 0.05, 0.0))


def test_overload_end_rejects_garbled_records():
    t, _, envelope = tone_record(0.0, 0.0)
    with pytest.raises(ValueError):
        overload_post.overload_end_s(t[::-1], envelope)
    with pytest.raises(ValueError):
        overload_post.overload_end_s(t, envelope[:-1])
    with pytest.raises(ValueError):
        overload_post.overload_end_s(t, np.where(t > 5e-3, np.nan, envelope))
    with pytest.raises(ValueError):
        overload_post.overload_end_s([], [])


# windowed distortion

@pytest.mark.parametrize("before, after", [(0.01, 0.001), (0.0005, 0.003)])
def test_window_takes_only_its_periods(before, after):
    t, v, _ = tone_record(before, after, stop=7.5e-3)
    end = 3e-3 + overload_post.PERIODS / F0
    v = np.where(t > end + 0.2e-3, v + 0.02 * np.sin(2 * 2.0 * math.pi * F0 * t), v)
    assert overload_post.window_thd_dbc(t, v, 3e-3) == pytest.approx(expected_thd(after), abs=0.02)


def test_window_must_lie_inside_the_record():
    t, v, _ = tone_record(0.001, 0.001)
    with pytest.raises(ValueError, match="before the window end"):
        overload_post.window_thd_dbc(t, v, 7.5e-3 - overload_post.PERIODS / F0)
    with pytest.raises(ValueError, match="after the window start"):
        overload_post.window_thd_dbc(t[t > 1e-3], v[t > 1e-3], 0.5e-3)
    with pytest.raises(ValueError):
        overload_post.window_thd_dbc(t, np.where(t > 4e-3, np.nan, v), 3e-3)


# post script on written records

def write_case(folder, recovered, plain, log="Circuit: overload\nNo. of Data Rows : 3592\n"):
    if log is not None:
        (folder / "run.log").write_text(log)
    for name, (t, v, envelope) in (("overload_recovered.dat", recovered), ("overload_plain.dat", plain)):
        if t is None:
            continue
        rows = [" time vout envelope"] + [f" {a:.10e} {b:.10e} {c:.10e}" for a, b, c in zip(t, v, envelope)]
        (folder / name).write_text("\n".join(rows) + "\n")


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def printed(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


def plain_record(third):
    t, v, _ = tone_record(third, third)
    return t, v, np.full_like(t, 0.05)


def test_post_prints_recovered_minus_plain(tmp_path):
    write_case(tmp_path, tone_record(0.02, 0.002), plain_record(0.001))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["thd_plain_dbc"] == pytest.approx(expected_thd(0.001), abs=0.02)
    assert figures["thd_recovered_dbc"] == pytest.approx(expected_thd(0.002), abs=0.02)
    assert figures["recovery_excess_db"] == pytest.approx(expected_thd(0.002) - expected_thd(0.001), abs=0.03)
    assert figures["recovery_excess_db"] > 5.0


def test_post_takes_the_plain_window_from_its_own_start(tmp_path):
    # the plain tone gains third harmonic 3 ms in, after its window of 1 ms to 3 ms
    t, v, _ = tone_record(0.001, 0.001)
    v = np.where(t > 3.01e-3, v + 0.01 * np.sin(3 * 2.0 * math.pi * F0 * t), v)
    write_case(tmp_path, tone_record(0.02, 0.002), (t, v, np.full_like(t, 0.05)))
    figures = printed(run_post(tmp_path).stdout)
    assert figures["thd_plain_dbc"] == pytest.approx(expected_thd(0.001), abs=0.02)


def test_deck_starts_both_runs_from_the_operating_point():
    deck = (ROOT / "benches" / "overload.sp").read_text().lower()
    runs = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(runs) == 2
    assert all("uic" not in run for run in runs)
    assert "pwl(0 0" not in deck


def test_post_excess_is_negative_when_recovery_is_cleaner(tmp_path):
    write_case(tmp_path, tone_record(0.02, 0.001), plain_record(0.002))
    figures = printed(run_post(tmp_path).stdout)
    assert figures["recovery_excess_db"] == pytest.approx(expected_thd(0.001) - expected_thd(0.002), abs=0.03)


@pytest.mark.parametrize("damage", ["missing", "garbled", "log_error", "no_log", "plain_overloaded"])
def test_post_fails_clearly(tmp_path, damage):
    recovered, plain = tone_record(0.02, 0.002), plain_record(0.001)
    log = "Circuit: overload\n"
    if damage == "missing":
        plain = (None, None, None)
    if damage == "log_error":
        log += "Error: unknown subckt: xdut\n"
    if damage == "no_log":
        log = None
    if damage == "plain_overloaded":
        plain = recovered
    write_case(tmp_path, recovered, plain, log)
    if damage == "garbled":
        path = tmp_path / "overload_plain.dat"
        lines = path.read_text().splitlines()
        lines[400] = " 3.1e-03 nan"
        path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("overload_post: ")
    assert "Traceback" not in result.stderr
