"""Tone measurement of RFOUT over one baseband period."""

import math

import numpy as np

from . import qmod

BINS_PER_LO = round(qmod.F_LO / qmod.F_BB)  # 128
SIDEBAND_SPAN = 8


class WaveformError(ValueError):
    pass


def read_wrdata(path, columns=2):
    """Read an ngspice wrdata file (time and value pairs); every line must parse."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not lines:
        raise WaveformError(f"{path} is empty")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) < columns:
            raise WaveformError(f"{path}:{number}: expected {columns} columns")
        try:
            rows.append([float(field) for field in fields[:columns]])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    return data


def tone_amplitudes(time, value, start, period=1 / qmod.F_BB, points=8192):
    """Complex peak amplitudes of every harmonic of 1/period in [start, start + period]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16:
        raise WaveformError("waveform needs matching time and value vectors")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time is not monotonic")
    stop = start + period
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise WaveformError(
            f"waveform spans {time[0]:.4g} to {time[-1]:.4g} s, window needs {start:.4g} to {stop:.4g} s")
    grid = start + np.arange(points) * (period / points)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / points
    spectrum[1:] *= 2
    return spectrum


def tone_dbm(amplitude, load_ohm=qmod.LOAD_OHM):
    peak = abs(amplitude)
    if peak == 0:
        return -math.inf
    return 10 * math.log10(peak ** 2 / 2 / load_ohm / 1e-3)


def chain_figures(spectrum, bins_per_lo=BINS_PER_LO, span=SIDEBAND_SPAN):
    """Figures of the upper-sideband modulator from the RFOUT spectrum."""
    lo = bins_per_lo
    if len(spectrum) <= lo + span:
        raise WaveformError("spectrum is too short for the sideband span")
    power = np.abs(spectrum) ** 2
    wanted = power[lo + 1]
    if wanted == 0:
        raise WaveformError("no wanted sideband")

    def relative(bin_index):
        value = power[bin_index]
        return -math.inf if value == 0 else 10 * math.log10(value / wanted)

    others = [k for k in range(lo - span, lo + span + 1) if k != lo + 1]
    strongest = max(others, key=lambda k: power[k])
    return {
        "wanted_dbm": tone_dbm(spectrum[lo + 1]),
        "irr_dbc": -relative(lo - 1),
        "lo_leak_dbc": relative(lo),
        "cim3_dbc": relative(lo - 3),
        "sideband_dbc": -relative(strongest),
        "strongest_other_bin": strongest - lo,
    }


def path_ratios(time, nodes, start, bins_per_lo=BINS_PER_LO):
    """In-chain follower gain and RF-node ratio, from one FFT of each node over the same window.

    nodes holds the filter outputs (FIP, FIN, FQP, FQN), the follower outputs (OIP, OIN, OQP, OQN)
    and the RF nodes (RFP, RFN), in that order. The follower gain of a path is its differential
    follower output over its differential filter output at the baseband tone; the RF-node ratio
    is the differential RF node's wanted sideband (f_LO + f_BB) over the mean of the two
    differential filter outputs at the tone.
    """
    if len(nodes) != 10:
        raise WaveformError("ten nodes are needed: four filter outputs, four follower outputs, two RF nodes")

    def tones(plus, minus):
        return tone_amplitudes(time, np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float), start)

    filter_i, filter_q = tones(nodes[0], nodes[1])[1], tones(nodes[2], nodes[3])[1]
    follower_i, follower_q = tones(nodes[4], nodes[5])[1], tones(nodes[6], nodes[7])[1]
    rf = tones(nodes[8], nodes[9])
    if len(rf) <= bins_per_lo + 1:
        raise WaveformError("spectrum is too short for the wanted sideband")
    if abs(filter_i) == 0 or abs(filter_q) == 0:
        raise WaveformError("no baseband tone at the filter outputs")
    filter_mean = (abs(filter_i) + abs(filter_q)) / 2
    return {
        "filter_i_mv": 1000 * abs(filter_i),
        "filter_q_mv": 1000 * abs(filter_q),
        "follower_i_mv": 1000 * abs(follower_i),
        "follower_q_mv": 1000 * abs(follower_q),
        "rf_wanted_mv": 1000 * abs(rf[bins_per_lo + 1]),
        "follower_gain_i": abs(follower_i) / abs(filter_i),
        "follower_gain_q": abs(follower_q) / abs(filter_q),
        "rf_node_ratio": abs(rf[bins_per_lo + 1]) / filter_mean,
    }
