import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import band_change_post as post  # noqa: E402
from model.spectrum import WaveformError  # noqa: E402


def write_record(folder, mid_tau=10e-9, low_tau=20e-9, leak=0.01, low_phase_peak=0.05, stop=post.RUN_END):
    time = np.arange(0, stop + 1e-12, 10e-12)
    mid = (time >= post.MID_CHANGE) & (time < post.LOW_CHANGE)
    rise_mid = 1 - np.exp(-np.clip(time - post.MID_CHANGE, 0, None) / mid_tau)
    rise_low = 1 - np.exp(-np.clip(time - post.LOW_CHANGE, 0, None) / low_tau)
    low_envelope = np.where(time < post.MID_CHANGE, 0.3, np.where(mid, leak * 0.4, 0.3 * rise_low))
    mid_envelope = np.where(mid, 0.4 * rise_mid, np.where(time < post.MID_CHANGE, 0.0, leak * 0.3))
    rfout = low_envelope * np.sin(2 * np.pi * 0.705e9 * time)
    rfoutm = mid_envelope * np.sin(2 * np.pi * 1.93e9 * time)
    np.savetxt(folder / "outputs.txt", np.column_stack([time, rfout, rfoutm]))
    low_phase = np.where(mid, low_phase_peak, 1.8) * (np.sin(2 * np.pi * 0.7e9 * time) > 0.7)
    mid_phase = np.where(mid, 1.8, 0.02) * (np.sin(2 * np.pi * 1.925e9 * time) > 0.7)
    columns = [low_phase] * 4 + [mid_phase] * 4
    np.savetxt(folder / "phases.txt", np.column_stack([time, *columns]))


def test_recovery_follows_each_band_time_constant(tmp_path):
    write_record(tmp_path, mid_tau=10e-9, low_tau=20e-9)
    result = post.figures(tmp_path)
    assert 20 < result["mid_recovery_ns"] < 25
    assert 42 < result["low_recovery_ns"] < 48


def test_swapped_time_constants_swap_the_recoveries(tmp_path):
    write_record(tmp_path, mid_tau=20e-9, low_tau=10e-9)
    result = post.figures(tmp_path)
    assert result["mid_recovery_ns"] > result["low_recovery_ns"]


def test_unselected_outputs_and_phases_are_read_in_their_own_windows(tmp_path):
    write_record(tmp_path, leak=0.01, low_phase_peak=0.05)
    result = post.figures(tmp_path)
    assert result["low_out_dbc"] == pytest.approx(-40, abs=0.5)
    assert result["mid_out_dbc"] == pytest.approx(-40, abs=0.5)
    assert result["low_lo_peak_v"] == pytest.approx(0.05)
    assert result["mid_lo_peak_v"] == pytest.approx(0.02)


def test_short_or_missing_record_fails(tmp_path):
    write_record(tmp_path, stop=500e-9)
    with pytest.raises(WaveformError):
        post.figures(tmp_path)
    (tmp_path / "phases.txt").unlink()
    with pytest.raises(WaveformError):
        post.figures(tmp_path)
