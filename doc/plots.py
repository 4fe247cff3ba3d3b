"""Draw the datasheet plots from a chain run at tt (make plots, or give the run folder)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import chain_post  # noqa: E402
from model import qmod, spectrum  # noqa: E402


def spectrum_plot(folder, target):
    data = spectrum.read_wrdata(folder / "rfout.txt")
    tones = spectrum.tone_amplitudes(data[:, 0], data[:, 1], chain_post.LOW.window_start)
    bins = np.arange(len(tones))
    frequency = bins * qmod.F_BB / 1e6
    power = np.array([spectrum.tone_dbm(tone) for tone in tones])
    keep = (frequency > 600) & (frequency < 800)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.vlines(frequency[keep], -120, power[keep], linewidth=1)
    axes.set_ylim(-120, 0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power into 50 ohm (dBm)")
    axes.set_title("RFOUT over one baseband period, tt (extracted core)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def lo_plot(folder, target):
    data = spectrum.read_wrdata(folder / "lo.txt", columns=5)
    start = 400e-9
    keep = (data[:, 0] >= start) & (data[:, 0] <= start + 2 / qmod.F_LO)
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for column, name in enumerate(("LO0", "LO90", "LO180", "LO270"), 1):
        axes.plot((data[keep, 0] - start) * 1e9, data[keep, column], label=name)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Switch gate (V)")
    axes.set_title("LO phases at the switch gates, tt (extracted core)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def main():
    default = ROOT / "build" / "signoff" / "recqmod.sim.chain" / "spec" / "chain" / "tt"
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else default
    spectrum_plot(folder, ROOT / "doc" / "rfout_spectrum_tt.png")
    lo_plot(folder, ROOT / "doc" / "lo_phases_tt.png")


if __name__ == "__main__":
    main()
