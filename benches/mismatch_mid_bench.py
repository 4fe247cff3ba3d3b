"""Mismatch figures of one mid-band sample at ss_cold: LO skew, path gain, follower offsets, IRR and
leakage, from the path-gain runs with BAND high and the 3.85 GHz clock."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import qmod  # noqa: E402

import harness  # noqa: E402
import pathgain  # noqa: E402


def figures(result):
    """The printed figures of one sample, in order; offset_mv twice, I pair then Q pair."""
    values = result["values"]
    offset_i = values["offset_i_v"]
    offset_q = values["offset_q_v"]
    amplitude = qmod.SOURCE_PEAK_DIFF * values["baseband_i_mag"]
    return [
        ("skew_deg", abs(qmod.quadrature_skew_deg(result["widths_deg"]))),
        ("gain_mismatch_pct", 100 * abs(result["gain_ratio"] - 1)),
        ("phase_error_deg", result["phase_error_deg"]),
        ("offset_mv", 1000 * abs(offset_i)),
        ("offset_mv", 1000 * abs(offset_q)),
        ("irr_dbc", qmod.image_rejection_dbc(result["gain_ratio"], result["phase_error_deg"])),
        ("lo_leak_dbc", qmod.lo_leakage_dbc(offset_i, offset_q, amplitude)),
    ]


def main():
    corner = harness.Corner()
    result = pathgain.measure(corner, band=pathgain.MID)
    for name, value in figures(result):
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
