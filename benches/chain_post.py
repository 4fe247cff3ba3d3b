"""Spectrum, detector, LO and path figures of a chain transient (run after benches/chain.sp, or
after benches/chain_mid.sp with --band mid).

The windows follow the decks. In the low band the baseband tone starts at 250 ns and the FFT
window 150 ns later, for one baseband period to the end of the run.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lo, qmod, settle, spectrum  # noqa: E402


class Schedule:
    """The deck's clock start, tone start and window start, and the band's LO frequency.

    The detector reads VDET as a DC meter would: muted over the 40 ns before the tone starts, full
    over the last 80 ns of the run. The drift figures show whether each reading has settled.
    """

    def __init__(self, clock_start, tone_start, window_start, f_lo):
        self.clock_start = clock_start
        self.tone_start = tone_start
        self.window_start = window_start
        self.f_lo = f_lo
        self.run_end = window_start + 1 / qmod.F_BB
        self.bins_per_lo = round(f_lo / qmod.F_BB)
        self.det_muted = (tone_start - 40e-9, tone_start)
        self.det_full = (self.run_end - 80e-9, self.run_end)


LOW = Schedule(10e-9, 250e-9, 400e-9, qmod.F_LO)
# The mid-band deck keeps the low band's start-up and readings and starts its window 100 ns after
# the tone, which the chain's settle_db row holds.
MID = Schedule(10e-9, 250e-9, 350e-9, qmod.F_LO_MID)
SCHEDULES = {"low": LOW, "mid": MID}


def detector_figures(folder, schedule=LOW):
    vdet = spectrum.read_wrdata(folder / "vdet.txt")
    time, value = vdet[:, 0], vdet[:, 1]
    muted = settle.reading_mean(time, value, *schedule.det_muted)
    full = settle.reading_mean(time, value, *schedule.det_full)
    return {
        "det_muted_v": muted,
        "det_full_v": full,
        "det_step_mv": 1000 * (full - muted),
        "det_muted_drift_mv": settle.reading_drift_mv(time, value, *schedule.det_muted),
        "det_full_drift_mv": settle.reading_drift_mv(time, value, *schedule.det_full),
    }


def turn_on_figures(folder, schedule=LOW):
    """LO duty and least gap at the level where a switch turns on: the probe's Vth over its source."""
    probe = spectrum.read_wrdata(folder / "probe.txt", columns=3)
    keep = probe[:, 0] >= schedule.window_start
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
        "lo_duty_on_pct": lo.duty_pct(time, waves, level, schedule.window_start, schedule.run_end,
                                      1 / schedule.f_lo),
        "lo_gap_on_deg": lo.phase_gaps_deg(time, waves, level, schedule.window_start, schedule.run_end,
                                           1 / schedule.f_lo),
    }


def path_figures(folder, schedule=LOW):
    path = spectrum.read_wrdata(folder / "path.txt", columns=11)
    return spectrum.path_ratios(path[:, 0], path[:, 1:].T, schedule.window_start, schedule.bins_per_lo)


def check_run_end(time, schedule=LOW):
    """The deck and these windows must agree on the schedule, so the run must end just after its end."""
    if not schedule.run_end - 1e-12 <= time[-1] <= schedule.run_end + 1e-9:
        raise spectrum.WaveformError(f"the run ends at {time[-1] * 1e9:.3f} ns, the windows end at "
                                     f"{schedule.run_end * 1e9:.3f} ns")


def figures(folder, vdd, muted=False, schedule=LOW):
    """All figures; with the baseband muted, the tone and path figures have no tone to read."""
    result = {}
    check_run_end(spectrum.read_wrdata(folder / "vdet.txt")[:, 0], schedule)
    start = schedule.window_start
    if not muted:
        rfout = spectrum.read_wrdata(folder / "rfout.txt")
        tones = spectrum.tone_amplitudes(rfout[:, 0], rfout[:, 1], start)
        result.update(spectrum.chain_figures(tones, schedule.bins_per_lo))
        result["rfout_dc_mv"] = 1000 * tones[0].real
        result["settle_db"] = settle.window_drift_db(rfout[:, 0], rfout[:, 1], start,
                                                     bins_per_lo=schedule.bins_per_lo)
        result.update(path_figures(folder, schedule))

    bias = spectrum.read_wrdata(folder / "bias.txt", columns=4)
    for column, name in enumerate(("nbias", "vgm", "vcas"), 1):
        result[f"{name}_start_ns"] = settle.bias_startup_ns(bias[:, 0], bias[:, column], start,
                                                            1 / schedule.f_lo)

    phases = spectrum.read_wrdata(folder / "lo.txt", columns=5)
    end = lo.first_full_pulse_end(phases[:, 0], phases[:, 1:].T, vdd / 2, schedule.clock_start,
                                  1 / schedule.f_lo)
    result["lo_start_ns"] = (end - schedule.clock_start) * 1e9
    result.update(detector_figures(folder, schedule))
    result.update(turn_on_figures(folder, schedule))
    return result


NAMES = ("sideband_dbc", "irr_dbc", "wanted_dbm", "cim3_dbc", "lo_leak_dbc", "lo_start_ns", "rfout_dc_mv",
         "settle_db", "nbias_start_ns", "vgm_start_ns", "vcas_start_ns",
         "det_muted_v", "det_full_v", "det_step_mv", "det_muted_drift_mv", "det_full_drift_mv",
         "switch_source_v", "switch_vth_v", "turn_on_v", "lo_duty_on_pct", "lo_gap_on_deg",
         "filter_i_mv", "filter_q_mv", "follower_i_mv", "follower_q_mv", "rf_wanted_mv",
         "follower_gain_i", "follower_gain_q", "rf_node_ratio")


def mid_schedule(environ):
    """The mid band's schedule at the deck's clock_ratio, the clock over the tone (704 unless set)."""
    text = environ.get("SIGNOFF_CLOCK_RATIO")
    if text is None:
        return MID
    try:
        ratio = float(text)
    except ValueError as error:
        raise spectrum.WaveformError(f"SIGNOFF_CLOCK_RATIO is {text!r}") from error
    if ratio != round(ratio) or round(ratio) % 2 or not 600 <= ratio <= 760:
        raise spectrum.WaveformError(f"clock_ratio {text} is not an even whole number of tones in the band")
    return Schedule(MID.clock_start, MID.tone_start, MID.window_start, ratio / 2 * qmod.F_BB)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band", choices=sorted(SCHEDULES), default="low")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    muted = float(os.environ.get("SIGNOFF_MUTE", "0")) != 0
    schedule = mid_schedule(os.environ) if arguments.band == "mid" else LOW
    result = figures(folder, vdd, muted, schedule)
    for name in NAMES:
        if name in result:
            print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    main()
