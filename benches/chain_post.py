"""Spectrum, detector, LO and path figures of the chain transient (run after benches/chain.sp).

The windows follow the deck: the baseband tone starts at ton = 250 ns and the FFT window at
WINDOW_START, 150 ns later, for one baseband period to the end of the run.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lo, qmod, settle, spectrum  # noqa: E402

CLOCK_START = 10e-9
TONE_START = 250e-9
WINDOW_START = 400e-9
RUN_END = WINDOW_START + 1 / qmod.F_BB
# The detector reads VDET as a DC meter would: muted over the 40 ns before the tone starts, full
# over the last 80 ns of the run, from 250 ns after the tone starts. The drift figures show
# whether each reading has settled.
DET_MUTED = (TONE_START - 40e-9, TONE_START)
DET_FULL = (RUN_END - 80e-9, RUN_END)


def detector_figures(folder):
    vdet = spectrum.read_wrdata(folder / "vdet.txt")
    time, value = vdet[:, 0], vdet[:, 1]
    muted = settle.reading_mean(time, value, *DET_MUTED)
    full = settle.reading_mean(time, value, *DET_FULL)
    return {
        "det_muted_v": muted,
        "det_full_v": full,
        "det_step_mv": 1000 * (full - muted),
        "det_muted_drift_mv": settle.reading_drift_mv(time, value, *DET_MUTED),
        "det_full_drift_mv": settle.reading_drift_mv(time, value, *DET_FULL),
    }


def turn_on_figures(folder):
    """LO duty and least gap at the level where a switch turns on: the probe's Vth over its source."""
    probe = spectrum.read_wrdata(folder / "probe.txt", columns=3)
    keep = probe[:, 0] >= WINDOW_START
    if not np.any(keep):
        raise spectrum.WaveformError("no probe record in the window")
    source = float(np.mean(probe[keep, 1]))
    vth = float(np.mean(probe[keep, 2]))
    level = source + vth
    phases = spectrum.read_wrdata(folder / "lo.txt", columns=5)
    time, waves = phases[:, 0], phases[:, 1:].T
    return {
        "switch_source_v": source,
        "switch_vth_v": vth,
        "turn_on_v": level,
        "lo_duty_on_pct": lo.duty_pct(time, waves, level, WINDOW_START, RUN_END),
        "lo_gap_on_deg": lo.phase_gaps_deg(time, waves, level, WINDOW_START, RUN_END),
    }


def path_figures(folder):
    path = spectrum.read_wrdata(folder / "path.txt", columns=11)
    return spectrum.path_ratios(path[:, 0], path[:, 1:].T, WINDOW_START)


def check_run_end(time):
    """The deck and these windows must agree on the schedule, so the run must end just after RUN_END."""
    if not RUN_END - 1e-12 <= time[-1] <= RUN_END + 1e-9:
        raise spectrum.WaveformError(f"the run ends at {time[-1] * 1e9:.3f} ns, the windows end at "
                                     f"{RUN_END * 1e9:.3f} ns")


def figures(folder, vdd, muted=False):
    """All figures; with the baseband muted, the tone and path figures have no tone to read."""
    result = {}
    check_run_end(spectrum.read_wrdata(folder / "vdet.txt")[:, 0])
    if not muted:
        rfout = spectrum.read_wrdata(folder / "rfout.txt")
        tones = spectrum.tone_amplitudes(rfout[:, 0], rfout[:, 1], WINDOW_START)
        result.update(spectrum.chain_figures(tones))
        result["rfout_dc_mv"] = 1000 * tones[0].real
        result["settle_db"] = settle.window_drift_db(rfout[:, 0], rfout[:, 1], WINDOW_START)
        result.update(path_figures(folder))

    bias = spectrum.read_wrdata(folder / "bias.txt", columns=4)
    for column, name in enumerate(("nbias", "vgm", "vcas"), 1):
        result[f"{name}_start_ns"] = settle.bias_startup_ns(bias[:, 0], bias[:, column], WINDOW_START)

    phases = spectrum.read_wrdata(folder / "lo.txt", columns=5)
    end = lo.first_full_pulse_end(phases[:, 0], phases[:, 1:].T, vdd / 2, CLOCK_START)
    result["lo_start_ns"] = (end - CLOCK_START) * 1e9
    result.update(detector_figures(folder))
    result.update(turn_on_figures(folder))
    return result


NAMES = ("sideband_dbc", "irr_dbc", "wanted_dbm", "cim3_dbc", "lo_leak_dbc", "lo_start_ns", "rfout_dc_mv",
         "settle_db", "nbias_start_ns", "vgm_start_ns", "vcas_start_ns",
         "det_muted_v", "det_full_v", "det_step_mv", "det_muted_drift_mv", "det_full_drift_mv",
         "switch_source_v", "switch_vth_v", "turn_on_v", "lo_duty_on_pct", "lo_gap_on_deg",
         "filter_i_mv", "filter_q_mv", "follower_i_mv", "follower_q_mv", "rf_wanted_mv",
         "follower_gain_i", "follower_gain_q", "rf_node_ratio")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    muted = float(os.environ.get("SIGNOFF_MUTE", "0")) != 0
    result = figures(folder, vdd, muted)
    for name in NAMES:
        if name in result:
            print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    main()
