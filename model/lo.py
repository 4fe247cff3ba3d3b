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


def phase_gaps_deg(time, phases, level, start, stop, period=1 / qmod.F_LO):
    """Least gap between the end of each phase's pulse and the start of the next phase's, in [start, stop].

    Phases follow in the order given (LO0, LO90, LO180, LO270, then LO0 again). A gap is taken from
    each fall of a phase to the next rise of the phase after it; a negative gap is an overlap, where
    the next phase rises before this one falls, and is taken from that rise to this fall.
    """
    if len(phases) != 4:
        raise WaveformError("four LO phases are needed")
    gaps = []
    for index, value in enumerate(phases):
        following = phases[(index + 1) % 4]
        ends = [b for a, b in pulses(time, value, level) if a >= start and b <= stop]
        starts = np.array([a for a, b in pulses(time, following, level) if a >= start and b <= stop])
        if len(ends) < 2 or len(starts) < 2:
            raise WaveformError("fewer than two pulses in the window")
        for end in ends:
            # The pulse of the next phase that belongs to this end starts within half a period of it.
            near = starts[np.abs(starts - end) < period / 2]
            if len(near):
                gaps.append(float(near[np.argmin(np.abs(near - end))] - end))
    if not gaps:
        raise WaveformError("no successive pulses in the window")
    return 360 * min(gaps) / period


def duty_pct(time, phases, level, start, stop, period=1 / qmod.F_LO):
    """Mean width over the four phases of the pulses above level in [start, stop], in % of the period."""
    widths, _ = pulse_widths_deg(time, phases, level, start, stop, period)
    return float(np.mean(widths)) / 3.6


def overlap_time(time, phases, level, start=None, stop=None):
    """Time during which two or more phases are above level at once, on the samples' linear interpolation.

    Each phase is taken as above level between its interpolated crossings, so the result does not
    depend on where the samples fall.
    """
    time = np.asarray(time, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    events = []
    for value in phases:
        value = np.asarray(value, dtype=float)
        inside = np.interp(start, time, value) > level
        rises = [t for t in crossings(time, value, level, True) if start < t < stop]
        falls = [t for t in crossings(time, value, level, False) if start < t < stop]
        events += [(t, 1) for t in rises] + [(t, -1) for t in falls]
        if inside:
            events.append((start, 1))
    events.sort()
    count = 0
    previous = start
    total = 0.0
    for moment, change in events:
        if count >= 2:
            total += moment - previous
        count += change
        previous = moment
    if count >= 2:
        total += stop - previous
    return total


def crossings_within(time, phases, level, intervals):
    """Crossings of level, either way, by any phase within any of the (start, stop) intervals."""
    count = 0
    for value in phases:
        every = np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)])
        for begin, end in intervals:
            count += int(np.count_nonzero((every >= begin) & (every <= end)))
    return count


def last_crossing_after(time, phases, level, begin, end):
    """Time of the last crossing of level by any phase within [begin, end], or begin when there is none."""
    last = begin
    for value in phases:
        every = np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)])
        inside = every[(every >= begin) & (every <= end)]
        if len(inside):
            last = max(last, float(inside.max()))
    return last
