"""Spectrum and LO start-up figures of the chain transient (run after benches/chain.sp)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lo, settle, spectrum  # noqa: E402

CLOCK_START = 10e-9
WINDOW_START = 300e-9


def figures(folder, vdd):
    rfout = spectrum.read_wrdata(folder / "rfout.txt")
    tones = spectrum.tone_amplitudes(rfout[:, 0], rfout[:, 1], WINDOW_START)
    result = spectrum.chain_figures(tones)
    result["rfout_dc_mv"] = 1000 * tones[0].real
    result["settle_db"] = settle.window_drift_db(rfout[:, 0], rfout[:, 1], WINDOW_START)

    bias = spectrum.read_wrdata(folder / "bias.txt", columns=4)
    for column, name in enumerate(("nbias", "vgm", "vcas"), 1):
        result[f"{name}_start_ns"] = settle.bias_startup_ns(bias[:, 0], bias[:, column], WINDOW_START)

    phases = spectrum.read_wrdata(folder / "lo.txt", columns=5)
    end = lo.first_full_pulse_end(phases[:, 0], phases[:, 1:].T, vdd / 2, CLOCK_START)
    result["lo_start_ns"] = (end - CLOCK_START) * 1e9
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = figures(folder, vdd)
    for name in ("sideband_dbc", "irr_dbc", "wanted_dbm", "cim3_dbc", "lo_leak_dbc", "lo_start_ns",
                 "rfout_dc_mv", "settle_db", "nbias_start_ns", "vgm_start_ns", "vcas_start_ns"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    main()
