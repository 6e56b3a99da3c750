import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure, spice  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
WORST = "fast_hot"
TONE_HZ = 1e3
PERIODS = 2
# the 1 kHz tone opens the thd bench's tone sequence, three periods long
TONE_END_S = 3e-3
MID_CODE = 16


def run_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plot_datasheet: no {bench} run for {corner} in {folder}")
    return folder


def response(runs, output):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        data = spice.read_wrdata(run_folder(runs, "trimmed", corner) / "trimmed_response.dat", ["gain"])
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


def bands(runs, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for band in range(4):
        name = "trimmed_response.dat" if band == 0 else f"trimmed_band{band}.dat"
        # each band code's response lies in the bench that checks its code, noise or thd
        found = [run_folder(runs, bench, "tt") / name for bench in ("noise", "thd")]
        found = [path for path in found if path.is_file()]
        if not found:
            sys.exit(f"plot_datasheet: no {name} in the noise or thd run at tt")
        data = spice.read_wrdata(found[0], ["gain"])
        axes.semilogx(data["frequency"], data["gain"], label=f"band code {band}")
    axes.set_xlim(1e3, 2e5)
    axes.set_ylim(-50, -5)
    axes.grid(True, which="both", alpha=0.3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("tt, each band code at its own trim code", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def trim_law(runs, output):
    figure, axes = plt.subplots(figsize=(4.5, 3.4))
    for corner in CORNERS:
        table = json.loads((run_folder(runs, "trim_table", corner) / "model_table.json").read_text())
        for element, style, label in (("G_src", "-", "G"), ("g_a2", "--", "g")):
            values = np.array(table["gm"][element])
            axes.plot(range(len(values)), values / values[MID_CODE], style, label=f"{corner}, {label}")
    axes.axhline(0.75, color="grey", lw=0.8)
    axes.axhline(1.30, color="grey", lw=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("Gm over Gm at code 16")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def noise(runs, output):
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        data = np.genfromtxt(run_folder(runs, "noise", corner) / "noise_density.csv", delimiter=",", names=True)
        line, = axes.loglog(data["frequency_hz"], data["transistors_v_per_rthz"] * 1e9, label=f"{corner}")
        axes.loglog(data["frequency_hz"], data["model_v_per_rthz"] * 1e9, ":", color=line.get_color())
    axes.axvspan(100, 7e3, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("transistors solid, model dotted", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def thd_spectrum(runs, output):
    data = spice.read_wrdata(run_folder(runs, "thd", WORST) / "tones.dat", ["vout", "vin"])
    kept = data["time"] <= TONE_END_S
    data = {name: values[kept] for name, values in data.items()}
    orders = list(range(1, 10))
    amplitudes = measure.harmonic_amplitudes(data["time"], data["vout"], TONE_HZ, PERIODS, orders)
    levels = [20 * np.log10(amplitude / amplitudes[0]) for amplitude in amplitudes[1:]]
    figure, axes = plt.subplots(figsize=(5.5, 3.4))
    axes.bar([order * TONE_HZ / 1e3 for order in orders[1:]], [level + 120 for level in levels], bottom=-120, width=0.4)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("harmonic (dBc)")
    axes.set_ylim(-120, 0)
    axes.set_title(f"{WORST}, 1 kHz, 100 mV peak, THD {measure.thd_dbc(data['time'], data['vout'], TONE_HZ, PERIODS):.1f} dBc",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUNS_FOLDER DOC_FOLDER")
    runs, doc = sys.argv[1], Path(sys.argv[2])
    response(runs, doc / "response.png")
    bands(runs, doc / "bands.png")
    trim_law(runs, doc / "trim_law.png")
    noise(runs, doc / "noise.png")
    thd_spectrum(runs, doc / "thd_spectrum.png")
