"""Figures of the mid-band LO generator block bench (run after benches/lo_mid_block.sp).

Times in the record are counted in clock periods from the deck's plan: EN rises at 12, the settled
window is 50 to 66 (eight LO periods), the clock stops with both pins low at 68.25 and starts at
76.75, stops with both pins high at 84.25 and starts at 92.75.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lo, spectrum  # noqa: E402

COLUMNS = 10
OFF = (2, 12)
WINDOW = (50, 66)
STOPS = ((68.25, 76.75), (84.25, 92.75))
# The generator may settle for this long after a stop before its phases must stay quiet.
GRACE = 3
SWITCH_SOURCE = 0.35


def pulse_peaks(time, value, level, start, stop):
    """Highest level of every complete pulse above level within [start, stop]."""
    peaks = []
    for begin, end in lo.pulses(time, value, level):
        if begin >= start and end <= stop:
            inside = (time >= begin) & (time <= end)
            peaks.append(float(np.max(value[inside])) if np.any(inside) else level)
    return peaks


def skew_ps(centres, period):
    """Q centres against I centres less a quarter period, mean of LOM90-LOM0 and LOM270-LOM180."""
    first = centres[1] - centres[0] - 90
    second = (centres[3] - centres[2] - 90 + 180) % 360 - 180
    return (first + second) / 2 / 360 * period * 1e12


def first_full_pulse_ends(time, phases, level, start, settled):
    """End of the first pulse of each phase after start that reaches 90% of its settled width."""
    ends = []
    for value, width in zip(phases, settled):
        found = [b for a, b in lo.pulses(time, value, level) if a >= start and b - a >= 0.9 * width]
        if not found:
            raise spectrum.WaveformError("a phase never reaches 90% of its settled width")
        ends.append(found[0])
    return ends


def figures(data, vdd):
    time = data[:, 0]
    if len(time) < 100 or np.any(np.diff(time) <= 0):
        raise spectrum.WaveformError("the record is too short or its time does not increase")
    rate = data[:, 1]
    if np.ptp(rate) > 1e-6 * np.max(np.abs(rate)) or rate[0] <= 0:
        raise spectrum.WaveformError("the clock rate column is not one positive constant")
    clock = 1 / (rate[0] * 1e9)
    period = 2 * clock
    enable, run = data[:, 2], data[:, 3]
    phases = data[:, 4:8].T
    supply = -data[:, 8]
    vth = data[:, 9]
    if time[-1] < 96 * clock * (1 - 1e-6):
        raise spectrum.WaveformError("the record ends before the plan does")

    start, stop = WINDOW[0] * clock, WINDOW[1] * clock
    inside = (time >= start) & (time <= stop)
    turn_on = SWITCH_SOURCE + float(np.mean(vth[inside]))
    mid = vdd / 2

    result = {"turn_on_v": turn_on}
    rises = [t for t in lo.crossings(time, phases[0], mid, True) if start <= t < stop]
    result["divider_missed_edges"] = abs(len(rises) - round((stop - start) / period))

    widths_on, centres_on = lo.pulse_widths_deg(time, phases, turn_on, start, stop, period)
    widths_mid, _ = lo.pulse_widths_deg(time, phases, mid, start, stop, period)
    for name, on, half in zip(lo.PHASES, widths_on, widths_mid):
        result[f"LOM{name[2:]}_width_on_deg"] = on
        result[f"LOM{name[2:]}_width_mid_deg"] = half
    result["lo_width_on_deg"] = min(widths_on)
    result["lo_width_max_on_deg"] = max(widths_on)
    result["lo_width_mid_deg"] = min(widths_mid)
    result["lo_gap_on_deg"] = lo.phase_gaps_deg(time, phases, turn_on, start, stop, period)

    peaks = [p for value in phases for p in pulse_peaks(time, value, mid, start, stop)]
    if len(peaks) < 8:
        raise spectrum.WaveformError("fewer than two pulses a phase in the window")
    result["lo_high_margin_v"] = min(peaks) - (vdd - 0.2)

    width_ps = [w / 360 * period * 1e12 for w in widths_on]
    result["lo_skew_ps"] = skew_ps(centres_on, period)
    result["width_mismatch_i_ps"] = width_ps[0] - width_ps[2]
    result["width_mismatch_q_ps"] = width_ps[1] - width_ps[3]
    result["lo_width_mismatch_ps"] = max(result["width_mismatch_i_ps"], result["width_mismatch_q_ps"], key=abs)

    whole = start + 8 * period
    result["idd_ma"] = 1e3 * float(np.trapezoid(supply[(time >= start) & (time <= whole)],
                                               time[(time >= start) & (time <= whole)]) / (whole - start))
    off = (time >= OFF[0] * clock) & (time <= OFF[1] * clock)
    result["off_idd_ua"] = 1e6 * float(np.trapezoid(supply[off], time[off]) / (time[off][-1] - time[off][0]))
    result["off_lo_max_v"] = float(np.max(phases[:, off]))

    rising = lo.crossings(time, enable, vdd / 2, True)
    if len(rising) != 1:
        raise spectrum.WaveformError("EN must rise exactly once")
    settled = [w / 360 * period for w in widths_mid]
    ends = first_full_pulse_ends(time, phases, mid, rising[0], settled)
    result["start_ns"] = 1e9 * (max(ends) - rising[0])

    stops = lo.crossings(time, run, 0.5, False)
    starts = lo.crossings(time, run, 0.5, True)
    if len(stops) != len(STOPS) or len(starts) != len(STOPS):
        raise spectrum.WaveformError("the clock must stop and start twice")
    absent = [(down + GRACE * clock, up) for down, up in zip(stops, starts)]
    result["absent_overlap_ps"] = 1e12 * lo.overlap_time(time, phases, turn_on, start=stops[0])
    result["absent_crossings"] = lo.crossings_within(time, phases, turn_on, absent)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = spectrum.read_wrdata(folder / "lo_mid_block.txt", columns=COLUMNS)
    for name, value in figures(data, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
