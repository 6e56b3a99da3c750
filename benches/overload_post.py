import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, spice  # noqa: E402
from netlists import require_extracted_deck  # noqa: E402

TONE_HZ = 1e3
RECOVERY_S = 1e-3
PERIODS = 2


def overload_end_s(t, envelope):
    """Time at which the tone envelope has stepped down to its final value for good."""
    t, envelope = measure._sweep(t, envelope, "overload_end_s", positive=False)
    final = envelope[-1]
    if not final > 0.0:
        raise ValueError(f"overload_end_s: final envelope {final:g} is not positive")
    away = np.abs(envelope - final) > 1e-6 * final
    if not np.any(away):
        raise ValueError("overload_end_s: the envelope never changes, so the record holds no overload")
    last = int(np.flatnonzero(away)[-1])
    if envelope[last] < final:
        raise ValueError(f"overload_end_s: the envelope rises to its final value at {t[last]:g} s, it must fall")
    return float(t[last + 1])


def window_thd_dbc(t, v, start, f0=TONE_HZ, periods=PERIODS):
    """THD over exactly the given whole periods of f0 from start, from a record that may run on past them."""
    t, v = measure._sweep(t, v, "window_thd_dbc", positive=False)
    span = periods / f0
    stop = start + span
    tolerance = 1e-9 * span
    if t[0] > start + tolerance:
        raise ValueError(f"window_thd_dbc: record starts at {t[0]:g} s, after the window start {start:g} s")
    if t[-1] < stop - tolerance:
        raise ValueError(f"window_thd_dbc: record ends at {t[-1]:g} s, before the window end {stop:g} s")
    inside = t < stop - tolerance
    at_stop = float(CubicSpline(t, v)(stop))
    return measure.thd_dbc(np.append(t[inside], stop), np.append(v[inside], at_stop), f0, periods)


def main(environ):
    spice.check_log(spice.run_log(environ))
    folder = Path(environ["SIGNOFF_DIR"])
    recovered = spice.read_wrdata(folder / "overload_recovered.dat", ["vout", "envelope"])
    plain = spice.read_wrdata(folder / "overload_plain.dat", ["vout", "envelope"])

    end = overload_end_s(recovered["time"], recovered["envelope"])
    level = recovered["envelope"][-1]
    if np.ptp(plain["envelope"]) > 1e-6 * level or not math.isclose(plain["envelope"][0], level, rel_tol=1e-6):
        raise ValueError("the plain run does not hold the final tone alone from the start")

    # the plain tone starts with the run, so its window lies as long after that start
    thd_plain = window_thd_dbc(plain["time"], plain["vout"], plain["time"][0] + RECOVERY_S)
    thd_recovered = window_thd_dbc(recovered["time"], recovered["vout"], end + RECOVERY_S)
    return {"thd_plain_dbc": thd_plain, "thd_recovered_dbc": thd_recovered,
            "recovery_excess_db": thd_recovered - thd_plain}


if __name__ == "__main__":
    parser = argparse.ArgumentParser(allow_abbrev=False)
    parser.add_argument("--extracted-core", action="store_true", help="refuse a run on the schematic gyrator")
    arguments = parser.parse_args()
    try:
        if arguments.extracted_core:
            require_extracted_deck(os.environ)
        figures = main(os.environ)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"overload_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
