import numpy as np
import pytest

from model import lo, qmod
from model.spectrum import WaveformError

PERIOD = 1 / qmod.F_LO


def phases(widths_deg, delay=0.0, stop=12e-9, step=1e-12, rise=20e-12):
    """Four trapezoid pulse trains, LO0 starting at delay, each phase a quarter later."""
    time = np.arange(0, stop, step)
    waves = []
    for index, width in enumerate(widths_deg):
        start = delay + index * PERIOD / 4
        local = (time - start) % PERIOD
        high = width / 360 * PERIOD
        value = np.clip(np.minimum(local / rise, (high - local) / rise + 1), 0, 1)
        value[time < start] = 0
        waves.append(1.8 * value)
    return time, np.array(waves)


def test_widths_and_centres_of_ideal_phases():
    time, waves = phases((90, 90, 90, 90))
    widths, centres = lo.pulse_widths_deg(time, waves, 0.9, 2e-9, 11e-9)
    assert widths == pytest.approx([90, 90, 90, 90], abs=0.2)
    offsets = [(c - e + 180) % 360 - 180 for c, e in zip(centres, (0, 90, 180, 270))]
    assert offsets == pytest.approx([0, 0, 0, 0], abs=0.2)


def test_a_skew_shows_in_the_widths():
    time, waves = phases((92, 88, 92, 88))
    widths, _ = lo.pulse_widths_deg(time, waves, 0.9, 2e-9, 11e-9)
    assert qmod.quadrature_skew_deg(widths) == pytest.approx(2.0, abs=0.1)


def test_first_full_pulse_after_start():
    time, waves = phases((90, 90, 90, 90), delay=3e-9)
    end = lo.first_full_pulse_end(time, waves, 0.9, 1e-9)
    assert end == pytest.approx(3e-9 + 10e-12 + PERIOD / 4, abs=2e-12)


def test_first_full_pulse_skips_runt_pulses():
    time, waves = phases((90, 90, 90, 90), delay=3e-9)
    runt = (time > 1.5e-9) & (time < 1.55e-9)
    waves[2][runt] = 1.8
    end = lo.first_full_pulse_end(time, waves, 0.9, 1e-9)
    assert end == pytest.approx(3e-9 + 10e-12 + PERIOD / 4, abs=2e-12)


def test_no_pulse_fails():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(WaveformError):
        lo.first_full_pulse_end(time, np.zeros((4, len(time))), 0.9, 0)


def test_falling_edge_is_not_taken_for_rising():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert lo.crossings(time, value, 0.5, True) == pytest.approx([0.5])
    assert lo.crossings(time, value, 0.5, False) == pytest.approx([2.5])


@pytest.mark.parametrize("levels", [(0.2, 0.001, 0.001, 0.001), (0.001, 0.001, 0.001, 0.2)])
def test_lo_off_check_fails_on_any_high_node(levels):
    with pytest.raises(WaveformError):
        lo.check_lo_off(levels)


def test_lo_off_check_passes_when_all_low():
    lo.check_lo_off((0.001, 0.002, 0.0, 0.049))


def test_lo_off_check_needs_four_levels():
    with pytest.raises(WaveformError):
        lo.check_lo_off((0.0, 0.0))


def test_gap_of_ideal_phases_is_the_quarter_less_the_width():
    time, waves = phases((80, 80, 80, 80))
    assert lo.phase_gaps_deg(time, waves, 0.9, 2e-9, 11e-9) == pytest.approx(10, abs=0.2)


def test_gap_is_the_least_of_the_four():
    time, waves = phases((80, 86, 80, 80))
    # LO90 is as late to start as the others but ends 6 deg later, so LO90 to LO180 has 4 deg.
    assert lo.phase_gaps_deg(time, waves, 0.9, 2e-9, 11e-9) == pytest.approx(4, abs=0.2)


def test_overlapping_phases_give_a_negative_gap():
    time, waves = phases((95, 95, 95, 95))
    assert lo.phase_gaps_deg(time, waves, 0.9, 2e-9, 11e-9) == pytest.approx(-5, abs=0.2)


def test_gap_needs_four_phases():
    time, waves = phases((80, 80, 80, 80))
    with pytest.raises(WaveformError):
        lo.phase_gaps_deg(time, waves[:3], 0.9, 2e-9, 11e-9)


def test_gap_needs_pulses_in_the_window():
    time, waves = phases((80, 80, 80, 80), delay=11e-9)
    with pytest.raises(WaveformError):
        lo.phase_gaps_deg(time, waves, 0.9, 2e-9, 11e-9)


def test_duty_of_a_quarter_pulse_is_25_pct():
    time, waves = phases((90, 90, 90, 90))
    assert lo.duty_pct(time, waves, 0.9, 2e-9, 11e-9) == pytest.approx(25, abs=0.1)


def test_duty_falls_with_a_higher_level():
    time, waves = phases((90, 90, 90, 90), rise=100e-12)
    low = lo.duty_pct(time, waves, 0.5, 2e-9, 11e-9)
    high = lo.duty_pct(time, waves, 1.3, 2e-9, 11e-9)
    # 0.8 V of a 1.8 V, 100 ps edge at each end is 89 ps, 22.4 deg, 6.2% of the period
    assert low - high == pytest.approx(100e-12 * 0.8 / 1.8 * 2 / PERIOD * 100, abs=0.1)


def test_no_overlap_with_a_gap():
    time, waves = phases((80, 80, 80, 80))
    assert lo.overlap_time(time, waves, 0.9) == 0


def test_overlap_time_of_wide_phases():
    time, waves = phases((100, 100, 100, 100), stop=12e-9)
    # From 10 deg of overlap at each of the four hand-overs a period, after LO0 starts at 0
    overlap = lo.overlap_time(time, waves, 0.9, start=PERIOD, stop=6 * PERIOD)
    assert overlap == pytest.approx(5 * 4 * 10 / 360 * PERIOD, rel=0.01)


def test_overlap_counts_a_phase_high_at_the_start():
    time = np.linspace(0, 10, 1001)
    high = np.ones_like(time)
    late = np.where(time > 6, 1.0, 0.0)
    assert lo.overlap_time(time, [high, late, 0 * time, 0 * time], 0.5) == pytest.approx(4, abs=0.02)


def test_crossings_within_counts_only_inside_the_intervals():
    time = np.linspace(0, 10, 10001)
    value = np.where((time > 2) & (time < 3) | (time > 7) & (time < 8), 1.0, 0.0)
    zero = 0 * time
    waves = [value, zero, zero, zero]
    assert lo.crossings_within(time, waves, 0.5, [(0, 10)]) == 4
    assert lo.crossings_within(time, waves, 0.5, [(4, 6.5)]) == 0
    assert lo.crossings_within(time, waves, 0.5, [(2.5, 7.5)]) == 2


def test_last_crossing_after_a_stop():
    time = np.linspace(0, 10, 10001)
    value = np.where((time > 2) & (time < 3), 1.0, 0.0)
    zero = 0 * time
    assert lo.last_crossing_after(time, [zero, value, zero, zero], 0.5, 1, 9) == pytest.approx(3, abs=0.002)
    assert lo.last_crossing_after(time, [zero, value, zero, zero], 0.5, 4, 9) == 4


def clocked_phases(starts_stops, stop=30e-9, step=2e-12, width=80):
    """LO phases that run only while run is high, and run itself."""
    time = np.arange(0, stop, step)
    run = np.zeros_like(time)
    for begin, end in starts_stops:
        run[(time >= begin) & (time < end)] = 1.0
    _, waves = phases((width,) * 4, stop=stop, step=step)
    waves = waves * run
    return time, run, waves


def test_clock_bench_figures_of_a_clean_start_and_stop():
    import lo_clock_post
    time, run, waves = clocked_phases([(8e-9, 18e-9)])
    figures = lo_clock_post.copy_figures(time, run, waves, 1.1, 0.9)
    assert figures["overlap_ps"] == 0
    assert figures["absent_crossings"] == 0
    assert figures["starts"] == 1 and figures["stops"] == 1
    assert figures["start_periods"] < 3


def test_clock_bench_counts_activity_while_the_clock_is_stopped():
    import lo_clock_post
    time, run, waves = clocked_phases([(8e-9, 18e-9)])
    late = (time > 24e-9) & (time < 24.2e-9)
    waves[1][late] = 1.8
    figures = lo_clock_post.copy_figures(time, run, waves, 1.1, 0.9)
    assert figures["absent_crossings"] == 2
    assert figures["stop_settle_ns"] == pytest.approx(24.2 - 18, abs=0.01)


def test_clock_bench_sees_two_phases_on_at_once():
    import lo_clock_post
    time, run, waves = clocked_phases([(8e-9, 18e-9)])
    both = (time > 20e-9) & (time < 20.3e-9)
    waves[0][both] = 1.8
    waves[2][both] = 1.8
    figures = lo_clock_post.copy_figures(time, run, waves, 1.1, 0.9)
    assert figures["overlap_ps"] == pytest.approx(300, abs=5)


# PATH-GAIN STEP CONTROL
def test_path_gain_runs_take_the_new_cap_by_default():
    import pathgain
    assert pathgain.reference_setting({}) is False
    assert pathgain.reference_setting({"SIGNOFF_REFERENCE": "0"}) is False


def test_path_gain_runs_take_the_reference_cap_when_asked():
    import pathgain
    assert pathgain.reference_setting({"SIGNOFF_REFERENCE": "1.0"}) is True
    text = pathgain.control(None, reference=True)
    assert "tran 4p " in text and "klu" not in text
    text = pathgain.control(None, reference=False)
    assert f"tran {pathgain.STEP_CAP} " in text and "option klu" in text
    assert text.count("tran ") == len(pathgain.RUNS)


@pytest.mark.parametrize("text", ["", "yes", "0.5", "2"])
def test_path_gain_step_control_rejects_other_values(text):
    import harness
    import pathgain
    with pytest.raises(harness.BenchError):
        pathgain.reference_setting({"SIGNOFF_REFERENCE": text})
