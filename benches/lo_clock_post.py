"""Figures of the LO generator with its clock absent, starting and stopped (run after benches/lo_clock.sp).

Each copy's run signal marks where its clock starts (run rises) and stops (run falls). While the
clock is stopped, from GRACE after the stop (or after the supply ramp) to the next start, no phase
may cross the switch turn-on level. Over the whole record no two phases may be above it at once.
After every start the first full 25% pulse must end within a few clock periods.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lo, spectrum  # noqa: E402

CLOCK_PERIOD = 714.2857e-12
SUPPLY_UP = 5e-9
# The divider enters its held state within this time of a stop. The figure lo_stop_settle_ns shows
# how much of it is used.
GRACE = 3 * CLOCK_PERIOD
COPIES = ("a", "b")


def copy_figures(time, run, phases, turn_on, mid):
    """Figures of one copy: its clock's starts and stops from run, its four phases."""
    starts = lo.crossings(time, run, 0.5, True)
    stops = np.concatenate(([SUPPLY_UP], lo.crossings(time, run, 0.5, False)))
    if len(starts) == 0 or len(stops) < 2:
        raise spectrum.WaveformError("the clock never starts or never stops")
    absent = []
    settle = 0.0
    for stop in stops:
        later = starts[starts > stop]
        end = later[0] if len(later) else time[-1]
        absent.append((stop + GRACE, end))
        settle = max(settle, lo.last_crossing_after(time, phases, turn_on, stop, end) - stop)
    start_periods = 0.0
    for start in starts:
        end = lo.first_full_pulse_end(time, phases, mid, start, period=2 * CLOCK_PERIOD)
        start_periods = max(start_periods, (end - start) / CLOCK_PERIOD)
    return {
        "overlap_ps": 1e12 * lo.overlap_time(time, phases, turn_on),
        "absent_crossings": lo.crossings_within(time, phases, turn_on, absent),
        "stop_settle_ns": 1e9 * settle,
        "start_periods": start_periods,
        "starts": len(starts),
        "stops": len(stops) - 1,
    }


def figures(folder, vdd):
    data = spectrum.read_wrdata(folder / "lo_clock.txt", columns=16)
    time = data[:, 0]
    vth = data[:, 15]
    turn_on = 0.35 + float(np.mean(vth[time >= 2 * SUPPLY_UP]))
    result = {"turn_on_v": turn_on}
    for index, copy in enumerate(COPIES):
        run = data[:, 1 + index]
        phases = data[:, 7 + 4 * index:11 + 4 * index].T
        for name, value in copy_figures(time, run, phases, turn_on, vdd / 2).items():
            result[f"{name}_{copy}"] = value
    result["lo_clock_overlap_ps"] = max(result[f"overlap_ps_{c}"] for c in COPIES)
    result["lo_clock_absent_crossings"] = sum(result[f"absent_crossings_{c}"] for c in COPIES)
    result["lo_clock_stop_settle_ns"] = max(result[f"stop_settle_ns_{c}"] for c in COPIES)
    result["lo_clock_start_periods"] = max(result[f"start_periods_{c}"] for c in COPIES)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, value in figures(folder, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
