"""Settling of bias nodes and of the RFOUT tones in the chain transient."""

import numpy as np

from . import qmod, spectrum
from .spectrum import WaveformError


def _waveform(time, value):
    """Time and value as float vectors of one length, time strictly increasing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4:
        raise WaveformError("waveform needs matching time and value vectors")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time is not strictly increasing")
    return time, value


def period_mean(time, value, period, step=None):
    """Running mean of value over one period, on a uniform grid of centres.

    The LO ripple on a bias node lasts a fraction of an LO period, so the start-up is judged on the
    mean over each period rather than on the ripple's peaks.
    """
    time, value = _waveform(time, value)
    if not np.all(np.isfinite(value)):
        raise WaveformError("non-finite value")
    if time[-1] - time[0] < 2 * period:
        raise WaveformError("waveform is shorter than two periods")
    step = period / 8 if step is None else step
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    centres = np.arange(time[0] + period / 2, time[-1] - period / 2, step)
    upper = np.interp(centres + period / 2, time, integral)
    lower = np.interp(centres - period / 2, time, integral)
    return centres, (upper - lower) / period


def settling_time(time, value, final, tolerance=0.01):
    """Time after which value stays within tolerance of final (a fraction of |final|)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final == 0:
        raise WaveformError("the final value must not be zero")
    outside = np.nonzero(np.abs(value - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveformError("the waveform never settles within its record")
    return float(time[last + 1])


def bias_startup_ns(time, value, final_from, period=1 / qmod.F_LO, tolerance=0.01):
    """Start-up time of a bias node, judged on its LO-period mean against its mean after final_from."""
    centres, means = period_mean(time, value, period)
    tail = means[centres >= final_from]
    if len(tail) < 2:
        raise WaveformError("no record after the start of the final value")
    return settling_time(centres, means, float(np.mean(tail)), tolerance) * 1e9


def window_drift_db(time, value, start, earlier=40e-9, bins_per_lo=spectrum.BINS_PER_LO):
    """How far the wanted sideband moves between its window and one that starts earlier."""
    late = spectrum.chain_figures(spectrum.tone_amplitudes(time, value, start), bins_per_lo)["wanted_dbm"]
    early = spectrum.chain_figures(spectrum.tone_amplitudes(time, value, start - earlier),
                                   bins_per_lo)["wanted_dbm"]
    return abs(late - early)


def reading_drift_mv(time, value, start, stop, span=10e-9):
    """How far a DC reading moves within its window: the mean over the window's last span less the
    mean over its first span, in mV, as a magnitude.

    The default span is seven LO periods, so that the ripple at the LO's harmonics averages out.
    """
    time, value = _waveform(time, value)
    if stop - start < 2 * span:
        raise WaveformError("the window is shorter than two spans")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise WaveformError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {stop:.4g} s")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))

    def mean(begin, end):
        return (np.interp(end, time, integral) - np.interp(begin, time, integral)) / (end - begin)

    return 1000 * abs(mean(stop - span, stop) - mean(start, start + span))


def reading_mean(time, value, start, stop):
    """Mean of value over [start, stop], on the samples' trapezoids."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise WaveformError(f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {stop:.4g} s")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return (np.interp(stop, time, integral) - np.interp(start, time, integral)) / (stop - start)


def rms_envelope(time, value, span, step=None):
    """RMS of value over a sliding span, on a uniform grid of centres."""
    centres, mean_square = period_mean(time, np.square(np.asarray(value, dtype=float)), span, step)
    return centres, np.sqrt(np.maximum(mean_square, 0.0))


def recovery_ns(time, value, change, final_from, final_to, span, tolerance_db=1.0):
    """Time from change until the RMS envelope stays within tolerance_db of its final level.

    The final level is the envelope's mean over [final_from, final_to]; the envelope is read
    from change to final_to only.
    """
    time, value = _waveform(time, value)
    if not change < final_from < final_to:
        raise WaveformError("the final window must follow the change")
    keep = (time >= change - span) & (time <= final_to + span)
    centres, envelope = rms_envelope(time[keep], value[keep], span)
    inside = (centres >= change) & (centres <= final_to - span / 2)
    centres, envelope = centres[inside], envelope[inside]
    tail = envelope[centres >= final_from]
    if len(tail) < 2:
        raise WaveformError("no envelope in the final window")
    final = float(np.mean(tail))
    if final <= 0:
        raise WaveformError("no output in the final window")
    level_db = 20 * np.log10(np.maximum(envelope, final * 1e-6) / final)
    outside = np.nonzero(np.abs(level_db) > tolerance_db)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if centres[last] >= final_from:
        raise WaveformError("the envelope is not settled in its final window")
    return float(centres[last + 1] - change) * 1e9


def level_dbc(time, value, reference, start, stop):
    """RMS of value over [start, stop] against the RMS of reference there, in dB."""
    time, value = _waveform(time, value)
    reference = np.asarray(reference, dtype=float)
    if reference.shape != value.shape:
        raise WaveformError("value and reference need one time base")
    if time[0] > start or time[-1] < stop or stop <= start:
        raise WaveformError("the window is outside the record")
    signal = reading_mean(time, np.square(value), start, stop)
    wanted = reading_mean(time, np.square(reference), start, stop)
    if wanted <= 0:
        raise WaveformError("no reference output in the window")
    return 10 * np.log10(max(signal, 1e-30) / wanted)
