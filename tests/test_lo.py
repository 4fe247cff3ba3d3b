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
