import numpy as np
import pytest

from benches import lo_mid_post as post
from model.spectrum import WaveformError, read_wrdata

RATE = 3.85
CLOCK = 1 / (RATE * 1e9)
PERIOD = 2 * CLOCK
VTH = 0.75
TURN_ON = 0.35 + VTH


def record(widths_ps=(120, 120, 120, 120), shifts_ps=(0, 0, 0, 0), current=5e-3, drop=None, step=1e-12):
    """A record on the bench's plan with trapezoid pulses of 20 ps edges, running from 20 clock periods."""
    time = np.arange(0, 96 * CLOCK + step, step)
    run = np.ones_like(time)
    for down, up in post.STOPS:
        run[(time > down * CLOCK) & (time < up * CLOCK)] = 0
    enable = np.where(time > 12 * CLOCK, 1.8, 0.0)
    phases = []
    for index, (width, shift) in enumerate(zip(widths_ps, shifts_ps)):
        start = 20 * CLOCK + index * CLOCK / 2 + shift * 1e-12
        local = (time - start) % PERIOD
        high = width * 1e-12
        rise = 20e-12
        value = 1.8 * np.clip(np.minimum(local / rise, (high - local) / rise + 1), 0, 1)
        value[(time < start) | (run == 0)] = 0
        phases.append(value)
    if drop is not None:
        phases[0][(time > drop) & (time < drop + PERIOD / 2)] = 0
    columns = [time, np.full_like(time, RATE), enable, run, *phases, np.full_like(time, -current),
               np.full_like(time, VTH)]
    return np.column_stack(columns)


def test_known_widths_and_current():
    result = post.figures(record(), 1.8)
    assert result["divider_missed_edges"] == 0
    # A trapezoid with 20 ps edges and 120 ps from the start of its rise to the start of its fall
    # is 120 + (1 - 2 L / 1.8) 20 ps wide at level L.
    width_on = 120 + (1 - 2 * TURN_ON / 1.8) * 20
    assert result["lo_width_on_deg"] == pytest.approx(360 * width_on * 1e-12 / PERIOD, abs=0.05)
    assert result["lo_width_mid_deg"] == pytest.approx(360 * 120e-12 / PERIOD, abs=0.05)
    assert result["idd_ma"] == pytest.approx(5.0, rel=1e-3)
    assert result["off_idd_ua"] == pytest.approx(5000, rel=1e-3)
    assert result["lo_skew_ps"] == pytest.approx(0, abs=0.05)
    assert result["lo_high_margin_v"] == pytest.approx(0.2, abs=1e-3)
    assert result["absent_overlap_ps"] == pytest.approx(0, abs=1e-3)
    assert result["absent_crossings"] == 0
    # The last phase to start is LOM270, 1.5 clock periods after LOM0, which starts 8 periods after
    # EN, and its pulse ends 130 ps after its start at mid-rail.
    assert result["start_ns"] == pytest.approx(1e9 * (9.5 * CLOCK + 130e-12), abs=0.002)


def test_gap_between_phases():
    result = post.figures(record(), 1.8)
    # The next phase starts half a clock period after this one, which ends 120 + 20 (1 - L / 1.8) ps
    # after its own start, and crosses L 20 L / 1.8 ps after its start.
    gap_ps = CLOCK / 2 * 1e12 + 20 * TURN_ON / 1.8 - 120 - 20 * (1 - TURN_ON / 1.8)
    assert result["lo_gap_on_deg"] == pytest.approx(360 * gap_ps * 1e-12 / PERIOD, abs=0.1)


def test_late_q_phases_give_a_positive_skew():
    result = post.figures(record(shifts_ps=(0, 2, 0, 2)), 1.8)
    assert result["lo_skew_ps"] == pytest.approx(2.0, abs=0.05)
    result = post.figures(record(shifts_ps=(2, 0, 2, 0)), 1.8)
    assert result["lo_skew_ps"] == pytest.approx(-2.0, abs=0.05)


def test_width_mismatch_in_both_orders():
    result = post.figures(record(widths_ps=(123, 120, 120, 120)), 1.8)
    assert result["width_mismatch_i_ps"] == pytest.approx(3.0, abs=0.05)
    assert result["lo_width_mismatch_ps"] == pytest.approx(3.0, abs=0.05)
    result = post.figures(record(widths_ps=(120, 120, 123, 120)), 1.8)
    assert result["width_mismatch_i_ps"] == pytest.approx(-3.0, abs=0.05)
    result = post.figures(record(widths_ps=(120, 120, 120, 124)), 1.8)
    assert result["width_mismatch_q_ps"] == pytest.approx(-4.0, abs=0.05)
    assert result["lo_width_mismatch_ps"] == pytest.approx(-4.0, abs=0.05)


def test_a_missed_pulse_is_counted():
    result = post.figures(record(drop=52 * CLOCK), 1.8)
    assert result["divider_missed_edges"] == 1


def test_a_phase_left_high_while_the_clock_is_absent():
    data = record()
    time = data[:, 0]
    absent = (time > 72 * CLOCK) & (time < 74 * CLOCK)
    data[absent, 4] = 1.8
    data[absent, 5] = 1.8
    result = post.figures(data, 1.8)
    assert result["absent_overlap_ps"] == pytest.approx(2 * CLOCK * 1e12, rel=0.01)
    assert result["absent_crossings"] == 4


def test_a_wrong_clock_rate_column_fails():
    data = record()
    data[100, 1] = 4.0
    with pytest.raises(WaveformError):
        post.figures(data, 1.8)


def test_a_short_record_fails():
    data = record()
    with pytest.raises(WaveformError):
        post.figures(data[: len(data) // 2], 1.8)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata("tests/cases/lo_mid_block_garbled.txt", columns=post.COLUMNS)
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "lo_mid_block.txt", columns=post.COLUMNS)
