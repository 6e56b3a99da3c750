import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "startup_post.py"


def run_post(folder, log_text):
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_live_operating_point_passes(tmp_path):
    assert run_post(tmp_path, "idle_ua = 8.6988\nbias_ratio = 1\nkick_residual_pct = 0.0142\n").returncode == 0


@pytest.mark.parametrize("log_text", ["idle_ua = 0.0021\nbias_ratio = 1\nkick_residual_pct = 0.0142\n",
                                      "bias_ratio = 1\nkick_residual_pct = 0.0142\n", None,
                                      "idle_ua = 8.7\nkick_residual_pct = 0.0142\nTransient op started\n"])
def test_dead_missing_or_fallback_fails(tmp_path, log_text):
    assert run_post(tmp_path, log_text).returncode != 0


@pytest.mark.parametrize("log_text", ["idle_ua = 8.7\nbias_ratio = 1\n",
                                      "idle_ua = 8.7\nbias_ratio = 1\nkick_residual_pct = nan\n",
                                      "idle_ua = 8.7\nbias_ratio = 1\nkick_residual_pct = 0.01\nkick_residual_pct = 0.02\n"])
def test_residual_missing_garbled_or_twice_fails(tmp_path, log_text):
    assert run_post(tmp_path, log_text).returncode != 0


def run_enable_post(folder, log_text, *arguments):
    (folder / "run.log").write_text(log_text)
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_bias_held_off_before_en_passes(tmp_path):
    log_text = "idle_ua = 6.5075\nheld_ua = 0.000206\nbias_ratio = 1\nt_on_us = 67\nkick_residual_pct = 1.07e-06\n"
    assert run_enable_post(tmp_path, log_text, "--held-off").returncode == 0


@pytest.mark.parametrize("log_text", ["idle_ua = 8.7\nheld_ua = 1.2\nbias_ratio = 1\nkick_residual_pct = 0.01\n",
                                      "idle_ua = 8.7\nbias_ratio = 1\nkick_residual_pct = 0.01\n",
                                      "idle_ua = 8.7\nheld_ua = off\nbias_ratio = 1\nkick_residual_pct = 0.01\n"])
def test_bias_not_held_off_or_unprinted_fails(tmp_path, log_text):
    assert run_enable_post(tmp_path, log_text, "--held-off").returncode != 0


def test_unknown_option_fails(tmp_path):
    assert run_enable_post(tmp_path, "idle_ua = 8.7\nheld_ua = 0.01\n", "--held").returncode != 0
