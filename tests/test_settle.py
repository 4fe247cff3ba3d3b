import math

import numpy as np
import pytest

from model import qmod, settle
from model.spectrum import WaveformError

PERIOD = 1 / qmod.F_LO


def exponential(tau, final=0.8, stop=400e-9, step=5e-12, ripple=0.0):
    time = np.arange(0, stop, step)
    value = final * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * np.pi * 2 * qmod.F_LO * time)
    return time, value


def test_exponential_settles_at_ln100_tau():
    time, value = exponential(20e-9)
    assert settle.bias_startup_ns(time, value, 300e-9) == pytest.approx(20 * math.log(100), abs=0.5)


def test_twice_the_time_constant_takes_twice_as_long():
    fast = settle.bias_startup_ns(*exponential(10e-9), 300e-9)
    slow = settle.bias_startup_ns(*exponential(20e-9), 300e-9)
    assert slow / fast == pytest.approx(2, rel=0.05)


def test_ripple_within_a_period_is_averaged_out():
    time, value = exponential(20e-9, ripple=0.05)
    assert settle.bias_startup_ns(time, value, 300e-9) == pytest.approx(20 * math.log(100), abs=0.5)


def test_falling_node_settles_too():
    time = np.arange(0, 400e-9, 5e-12)
    value = 1.2 + 0.6 * np.exp(-time / 20e-9)
    assert settle.bias_startup_ns(time, value, 300e-9) == pytest.approx(20 * math.log(0.6 / 0.012), abs=0.5)


def test_settling_time_reads_the_last_excursion():
    time = np.arange(10) * 1.0
    value = np.array([0, 1, 1, 1.5, 1, 1, 1, 1, 1, 1])
    assert settle.settling_time(time, value, 1.0) == 4.0


def test_never_settled_fails():
    time = np.arange(10) * 1.0
    with pytest.raises(WaveformError):
        settle.settling_time(time, time, 5.0)


def test_short_or_garbled_record_fails():
    with pytest.raises(WaveformError):
        settle.period_mean([0, 1e-12], [0, 1], PERIOD)
    time, value = exponential(20e-9)
    value[100] = np.nan
    with pytest.raises(WaveformError):
        settle.period_mean(time, value, PERIOD)
    with pytest.raises(WaveformError):
        settle.period_mean(time[::-1], value, PERIOD)


def wanted_record(envelope_tau, start=300e-9):
    time = np.arange(start - 50e-9, start + 1 / qmod.F_BB + 1e-9, 2e-12)
    envelope = 0.1 * (1 - np.exp(-(time - 100e-9) / envelope_tau))
    return time, envelope * np.cos(2 * np.pi * (qmod.F_LO + qmod.F_BB) * time)


def test_settled_window_does_not_drift():
    time = np.arange(250e-9, 300e-9 + 1 / qmod.F_BB + 1e-9, 2e-12)
    value = 0.1 * np.cos(2 * np.pi * (qmod.F_LO + qmod.F_BB) * time)
    assert settle.window_drift_db(time, value, 300e-9) < 1e-3


def test_slow_envelope_drifts_between_windows():
    fast = settle.window_drift_db(*wanted_record(10e-9), 300e-9)
    slow = settle.window_drift_db(*wanted_record(60e-9), 300e-9)
    assert fast < 0.01
    assert slow > 0.05
    assert slow > 10 * fast


def test_reading_drift_of_a_steady_level_with_ripple_is_nil():
    time = np.arange(0, 400e-9, 5e-12)
    value = 0.65 + 0.02 * np.sin(2 * np.pi * 2 * qmod.F_LO * time)
    assert settle.reading_drift_mv(time, value, 300e-9, 380e-9) == pytest.approx(0, abs=1e-3)


def test_reading_drift_of_an_exponential():
    tau = 45e-9
    time, value = exponential(tau, final=0.65)
    start, stop, span = 200e-9, 300e-9, 10e-9

    def mean(a, b):
        return 0.65 - 0.65 * tau * (np.exp(-a / tau) - np.exp(-b / tau)) / (b - a)

    expected = 1000 * (mean(stop - span, stop) - mean(start, start + span))
    assert settle.reading_drift_mv(time, value, start, stop, span) == pytest.approx(expected, rel=1e-3)


def test_reading_drift_is_a_magnitude():
    time = np.arange(0, 400e-9, 5e-12)
    value = 1.0 - 1e5 * time
    assert settle.reading_drift_mv(time, value, 100e-9, 200e-9) == pytest.approx(9, rel=1e-3)


def test_reading_drift_needs_the_window_in_the_record():
    time = np.arange(0, 200e-9, 5e-12)
    with pytest.raises(WaveformError):
        settle.reading_drift_mv(time, 0 * time, 150e-9, 250e-9)


def test_reading_drift_needs_two_spans():
    time = np.arange(0, 200e-9, 5e-12)
    with pytest.raises(WaveformError):
        settle.reading_drift_mv(time, 0 * time, 100e-9, 115e-9)


def test_reading_mean_of_a_ramp():
    time = np.arange(0, 100e-9, 5e-12)
    assert settle.reading_mean(time, 2 * time / 100e-9, 20e-9, 60e-9) == pytest.approx(0.8, rel=1e-6)


# BAND CHANGE
def _tone_after(change, tau, amplitude=0.5, frequency=1.925e9, stop=300e-9):
    time = np.linspace(0, stop, 60001)
    envelope = np.where(time < change, 0.0, amplitude * (1 - np.exp(-(time - change) / tau)))
    return time, envelope * np.sin(2 * np.pi * frequency * time)


def test_rms_envelope_of_a_sine_is_its_peak_over_root_two():
    time = np.linspace(0, 50e-9, 20001)
    centres, envelope = settle.rms_envelope(time, 0.4 * np.sin(2 * np.pi * 1e9 * time), 5e-9)
    assert np.allclose(envelope, 0.4 / np.sqrt(2), rtol=1e-3)


def test_recovery_of_a_rising_tone_is_near_its_1db_time():
    # 1 dB under final at 1 - exp(-t/tau) = 10^(-1/20), t = 2.22 tau
    time, value = _tone_after(50e-9, 10e-9)
    result = settle.recovery_ns(time, value, 50e-9, 250e-9, 300e-9, 2e-9)
    assert 21 < result < 24


def test_recovery_doubles_with_the_time_constant():
    time, value = _tone_after(50e-9, 20e-9)
    slow = settle.recovery_ns(time, value, 50e-9, 250e-9, 300e-9, 2e-9)
    time, value = _tone_after(50e-9, 10e-9)
    fast = settle.recovery_ns(time, value, 50e-9, 250e-9, 300e-9, 2e-9)
    assert 1.8 < slow / fast < 2.2


def test_recovery_counts_from_the_change_not_from_zero():
    time, value = _tone_after(100e-9, 10e-9)
    assert 21 < settle.recovery_ns(time, value, 100e-9, 250e-9, 300e-9, 2e-9) < 24


def test_unsettled_or_silent_output_fails():
    time, value = _tone_after(50e-9, 10e-9)
    late_step = np.where(time < 270e-9, 0.5, 1.0) * value
    with pytest.raises(WaveformError):
        settle.recovery_ns(time, late_step, 50e-9, 250e-9, 300e-9, 2e-9)
    with pytest.raises(WaveformError):
        settle.recovery_ns(time, 0 * value, 50e-9, 250e-9, 300e-9, 2e-9)
    with pytest.raises(WaveformError):
        settle.recovery_ns(time, value, 260e-9, 250e-9, 300e-9, 2e-9)


def test_level_dbc_reads_a_tenth_as_minus_20_db_in_both_orders():
    time = np.linspace(0, 20e-9, 8001)
    big = np.sin(2 * np.pi * 1e9 * time)
    small = 0.1 * np.sin(2 * np.pi * 0.7e9 * time)
    assert settle.level_dbc(time, small, big, 5e-9, 15e-9) == pytest.approx(-20, abs=0.1)
    assert settle.level_dbc(time, big, small, 5e-9, 15e-9) == pytest.approx(20, abs=0.1)
    with pytest.raises(WaveformError):
        settle.level_dbc(time, small, big, 5e-9, 25e-9)
