import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "operating_point_post.py"
sys.path.insert(0, str(ROOT / "benches"))

import operating_point_post  # noqa: E402

CONVERGED = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""
FELL_BACK = """Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def band_log(*outcomes, codes=(0, 1, 2, 3)):
    text = "\nCircuit: * run at ss, 1.08 v, -20 c\n\n"
    for code, outcome in zip(codes, outcomes):
        text += f"operating point at band code {code}\n{outcome}"
        text += f"idd_band{code}_ua = {6.9 + code:.4e}\nout_band{code}_mv = 1.1e+01\n"
        text += "Reset re-loads circuit * run at ss\n"
    return text


def test_every_band_converged():
    found = operating_point_post.figures(band_log(CONVERGED, CONVERGED, CONVERGED, CONVERGED))
    assert found == {"op_band0": 1, "op_band1": 1, "op_band2": 1, "op_band3": 1, "op_converged": 1}


@pytest.mark.parametrize("failed", [0, 1, 2, 3])
def test_fallback_marks_its_own_band(failed):
    outcomes = [FELL_BACK if code == failed else CONVERGED for code in range(4)]
    found = operating_point_post.figures(band_log(*outcomes))
    assert found["op_converged"] == 0
    assert [found[f"op_band{code}"] for code in range(4)] == [int(code != failed) for code in range(4)]


def test_fallback_before_the_first_band_fails():
    with pytest.raises(RuntimeError, match="transient"):
        operating_point_post.figures("Note: Transient op started\n" + band_log(*[CONVERGED] * 4))


@pytest.mark.parametrize("text", [
    band_log(*[CONVERGED] * 3),
    band_log(*[CONVERGED] * 4, codes=(0, 2, 1, 3)),
    band_log(*[CONVERGED] * 4) + "operating point at band code 3\n",
    band_log(CONVERGED, CONVERGED, CONVERGED, FELL_BACK + "Error: no such vector idd\n"),
    band_log(*[CONVERGED] * 4).replace("idd_band2_ua = 8.9000e+00\n", ""),
    band_log(*[CONVERGED] * 4).replace("out_band1_mv = 1.1e+01", "out_band1_mv = nan"),
    "",
])
def test_missing_garbled_or_failed_log_fails(text):
    with pytest.raises(RuntimeError):
        operating_point_post.figures(text)


def run_post(folder, text):
    if text is not None:
        (folder / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_prints_figures(tmp_path):
    result = run_post(tmp_path, band_log(CONVERGED, FELL_BACK, CONVERGED, CONVERGED))
    assert result.returncode == 0, result.stderr
    assert "op_band1 = 0\n" in result.stdout
    assert "op_converged = 0\n" in result.stdout


def test_post_without_log_fails(tmp_path):
    assert run_post(tmp_path, None).returncode != 0
