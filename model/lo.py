"""LO pulse measurements at the switch gates."""

import numpy as np

from . import qmod
from .spectrum import WaveformError

PHASES = ("LO0", "LO90", "LO180", "LO270")


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, value, level):
    """(start, end) of every complete pulse above level."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    result = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            result.append((start, later[0]))
    return result


def first_full_pulse_end(time, phases, level, start, period=1 / qmod.F_LO, tolerance=0.2):
    """End of the first pulse on any phase after start whose width is 25% within tolerance."""
    quarter = period / 4
    ends = []
    for value in phases:
        for begin, end in pulses(time, value, level):
            if begin >= start and abs((end - begin) - quarter) <= tolerance * quarter:
                ends.append(end)
                break
    if not ends:
        raise WaveformError("no full 25% LO pulse found")
    return min(ends)


def pulse_widths_deg(time, phases, level, start, stop, period=1 / qmod.F_LO):
    """Mean width and centre of each phase's pulses in [start, stop], in degrees of the LO period.

    Centres are returned relative to LO0's, folded to [-180, 180).
    """
    if len(phases) != 4:
        raise WaveformError("four LO phases are needed")
    widths = []
    centres = []
    for value in phases:
        found = [(a, b) for a, b in pulses(time, value, level) if a >= start and b <= stop]
        if len(found) < 2:
            raise WaveformError("fewer than two pulses in the window")
        width = np.mean([b - a for a, b in found])
        centre = np.angle(np.mean([np.exp(2j * np.pi * (a + b) / 2 / period) for a, b in found]))
        widths.append(360 * width / period)
        centres.append(np.degrees(centre))
    relative = [(c - centres[0] + 180) % 360 - 180 for c in centres]
    return widths, relative


def check_lo_off(levels, limit=0.05):
    """With LOEN low every LO node must sit under the limit, or the op is in an undefined state."""
    if len(levels) != 4:
        raise WaveformError("four LO levels are needed")
    high = {name: value for name, value in zip(PHASES, levels) if not value < limit}
    if high:
        raise WaveformError(f"LO nodes above {limit * 1000:.0f} mV with LOEN low: {high}")
