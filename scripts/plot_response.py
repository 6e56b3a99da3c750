"""Datasheet plots from the trimmed bench's runs: response after trim, and the trim law."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import spice  # noqa: E402
from filterbench import CODES, INSTANCES, MID_CODE, mim_sizes  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def run_folder(runs, corner):
    folder = Path(runs) / corner / "spec" / "trimmed" / corner
    if not folder.is_dir():
        sys.exit(f"plot_response: no trimmed run for {corner} in {folder}")
    return folder


def response(runs, output):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        data = spice.read_wrdata(run_folder(runs, corner) / "trimmed_response.dat", ["gain"])
        for axes in (whole, band):
            axes.semilogx(data["frequency"], data["gain"], label=corner)

    whole.set_xlim(10, 1e6)
    whole.set_ylim(-80, 0)
    band.set_xlim(1e3, 2e4)
    band.set_ylim(-35, -5)
    for axes in (whole, band):
        axes.grid(True, which="both", alpha=0.3)
        axes.set_xlabel("frequency (Hz)")
    whole.set_ylabel("gain (dB)")
    band.axvline(7e3, color="grey", lw=0.8)
    band.axvline(11e3, color="grey", lw=0.8)
    whole.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def trim_law(runs, output):
    figure, axes = plt.subplots(figsize=(4.5, 3.4))
    names = ["i(vo_gm_src)", "i(vo_gyr_a_fwd)"]
    columns = [f"i(vo_{instance})" for instance, *_ in INSTANCES]
    columns += [f"i(vip_{instance})" for instance, *_ in INSTANCES]
    columns += [f"i(vmim{index})" for index in range(len(mim_sizes()))]
    for corner in CORNERS:
        folder = run_folder(runs, corner)
        gm = {name: [] for name in names}
        for code in range(CODES):
            data = spice.read_wrdata(folder / f"block_gm_{code}.dat", columns)
            for name in names:
                gm[name].append(np.real(data[name][0]))
        for name, style in zip(names, ("-", "--")):
            values = np.array(gm[name])
            label = f"{corner}, {'G' if 'src' in name else 'g'}"
            axes.plot(range(CODES), values / values[MID_CODE], style, label=label)
    axes.axhline(0.75, color="grey", lw=0.8)
    axes.axhline(1.30, color="grey", lw=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("Gm over Gm at code 16")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_response.py RUNS_FOLDER RESPONSE.png TRIM_LAW.png")
    response(sys.argv[1], sys.argv[2])
    trim_law(sys.argv[1], sys.argv[3])
