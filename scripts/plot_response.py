"""Datasheet plot of the trimmed response at the three corners, from the trimmed bench's runs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")


def main(runs, output):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        data = spice.read_wrdata(Path(runs) / corner / "trimmed_response.dat", ["gain"])
        for axes in (whole, band):
            axes.semilogx(data["frequency"], data["gain"], label=corner)

    # mask, relative to the passband maximum of the typical run
    whole.set_xlim(100, 1e6)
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


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_response.py RUNS_FOLDER OUTPUT.png")
    main(*sys.argv[1:])
