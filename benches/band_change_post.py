"""Recovery of each band after a change of BAND, and the other band's quiet, from benches/band_change.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import settle, spectrum  # noqa: E402

MID_CHANGE = 150e-9
LOW_CHANGE = 300e-9
RUN_END = 450e-9
FINAL = 40e-9
SPAN = 10e-9
# The unselected band is judged from 50 ns after the change, once the selected band's own output
# has come up, to the next change.
QUIET_DELAY = 50e-9


def figures(folder):
    outputs = spectrum.read_wrdata(folder / "outputs.txt", columns=3)
    phases = spectrum.read_wrdata(folder / "phases.txt", columns=9)
    time, rfout, rfoutm = outputs[:, 0], outputs[:, 1], outputs[:, 2]
    if not RUN_END - 1e-12 <= time[-1] <= RUN_END + 1e-9:
        raise spectrum.WaveformError(f"the run ends at {time[-1] * 1e9:.3f} ns, not at {RUN_END * 1e9:.0f} ns")

    def peak(columns, start, stop):
        inside = (phases[:, 0] >= start) & (phases[:, 0] <= stop)
        if not np.any(inside):
            raise spectrum.WaveformError("no LO record in the window")
        return float(np.max(phases[inside][:, columns]))

    return {
        "mid_recovery_ns": settle.recovery_ns(time, rfoutm, MID_CHANGE, LOW_CHANGE - FINAL, LOW_CHANGE, SPAN),
        "low_recovery_ns": settle.recovery_ns(time, rfout, LOW_CHANGE, RUN_END - FINAL, RUN_END, SPAN),
        "low_out_dbc": settle.level_dbc(time, rfout, rfoutm, MID_CHANGE + QUIET_DELAY, LOW_CHANGE),
        "mid_out_dbc": settle.level_dbc(time, rfoutm, rfout, LOW_CHANGE + QUIET_DELAY, RUN_END),
        "low_lo_peak_v": peak([1, 2, 3, 4], MID_CHANGE + QUIET_DELAY, LOW_CHANGE),
        "mid_lo_peak_v": max(peak([5, 6, 7, 8], 20e-9, MID_CHANGE),
                             peak([5, 6, 7, 8], LOW_CHANGE + QUIET_DELAY, RUN_END)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
