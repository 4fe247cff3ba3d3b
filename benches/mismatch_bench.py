"""Mismatch figures of one sample at ss_cold: LO skew, path gain, follower offsets, IRR and leakage."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import qmod  # noqa: E402

import harness  # noqa: E402
import pathgain  # noqa: E402


def main():
    corner = harness.Corner()
    result = pathgain.measure(corner)
    values = result["values"]

    offset_i = values["offset_i_v"]
    offset_q = values["offset_q_v"]
    amplitude = qmod.SOURCE_PEAK_DIFF * values["baseband_i_mag"]
    print(f"skew_deg = {abs(qmod.quadrature_skew_deg(result['widths_deg'])):.4f}")
    print(f"gain_mismatch_pct = {100 * abs(result['gain_ratio'] - 1):.4f}")
    print(f"phase_error_deg = {result['phase_error_deg']:.4f}")
    print(f"offset_mv = {1000 * abs(offset_i):.4f}")
    print(f"offset_mv = {1000 * abs(offset_q):.4f}")
    print(f"irr_dbc = {qmod.image_rejection_dbc(result['gain_ratio'], result['phase_error_deg']):.4f}")
    print(f"lo_leak_dbc = {qmod.lo_leakage_dbc(offset_i, offset_q, amplitude):.4f}")


if __name__ == "__main__":
    main()
