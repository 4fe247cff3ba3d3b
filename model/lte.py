"""LTE-like multitone record and its path through the modulator model."""

import math

import numpy as np

SPACING = 15e3
SUBCARRIERS = 300
POINTS = 4096
SAMPLE_RATE = SPACING * POINTS
CHANNEL = 4.5e6
ADJACENT_OFFSET = 5e6
CREST_WINDOW_DB = (9.0, 10.0)
SEEDS = 200
PHASE_POINTS = 32


# The transistor run holds one period of 16 tones, so its spacing is a whole
# fraction of the clock and the LO falls on a line.
TRANSIENT_SPACING = 1.4e9 / 5120
TRANSIENT_SUBCARRIERS = 16
TRANSIENT_CREST_DB = (9.2, 9.6)
TRANSIENT_SEEDS = 1000


class RecordError(ValueError):
    pass


# RECORD
def tone_phases(seed, subcarriers=SUBCARRIERS):
    """Bins at +/-1 to +/-subcarriers/2 spacings, DC empty, and a random phase for each."""
    if subcarriers % 2 or subcarriers < 2:
        raise RecordError(f"cannot place {subcarriers} subcarriers about an empty centre")
    rng = np.random.default_rng(seed)
    half = subcarriers // 2
    bins = np.concatenate([np.arange(-half, 0), np.arange(1, half + 1)])
    return bins, 2 * np.pi * rng.random(subcarriers)


def multitone(seed, subcarriers=SUBCARRIERS, points=POINTS):
    """One period of equal tones at the bins of tone_phases, each of unit amplitude."""
    if subcarriers >= points // 2:
        raise RecordError(f"cannot place {subcarriers} subcarriers in {points} points")
    bins, phases = tone_phases(seed, subcarriers)
    spectrum = np.zeros(points, dtype=complex)
    spectrum[bins % points] = np.exp(1j * phases)
    return np.fft.ifft(spectrum) * points


def tone_count(record, floor_db=-60.0):
    """Bins of one period within floor_db of the strongest."""
    power = np.abs(np.fft.fft(np.asarray(record))) ** 2
    if power.max() == 0:
        raise RecordError("record is empty")
    return int(np.count_nonzero(power >= power.max() * 10 ** (floor_db / 10)))


def crest_db(record):
    magnitude = np.abs(np.asarray(record))
    rms = math.sqrt(np.mean(magnitude ** 2))
    if rms == 0:
        raise RecordError("record is empty")
    return 20 * math.log10(magnitude.max() / rms)


def find_record(window_db=CREST_WINDOW_DB, seeds=SEEDS, subcarriers=SUBCARRIERS, points=POINTS):
    """First seed in 0 .. seeds-1 whose crest factor lies in the window, with that record."""
    low, high = window_db
    for seed in range(seeds):
        record = multitone(seed, subcarriers, points)
        if low <= crest_db(record) <= high:
            return seed, record
    raise RecordError(f"no seed below {seeds} gives a crest factor in {low} to {high} dB")


def scaled(record, rms):
    """The record with the given rms of its complex envelope."""
    return record * (rms / math.sqrt(np.mean(np.abs(record) ** 2)))


# ACLR
def spectrum_channel_powers(power, frequency, spacing, width=CHANNEL, offset=ADJACENT_OFFSET):
    """Power in the wanted channel and the lower and upper adjacent channels of a line spectrum.

    frequency is each line's offset from the channel centre, on a grid of the given spacing.
    """
    power = np.asarray(power, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if power.shape != frequency.shape or power.ndim != 1:
        raise RecordError("power and frequency differ in shape")
    if frequency.max() < offset + width / 2 or frequency.min() > -offset - width / 2:
        raise RecordError("spectrum does not reach the adjacent channels")
    tolerance = 1e-6 * spacing

    def inside(centre):
        return power[np.abs(frequency - centre) <= width / 2 + tolerance].sum()

    return inside(0.0), inside(-offset), inside(offset)


def channel_powers(record, sample_rate=SAMPLE_RATE, width=CHANNEL, offset=ADJACENT_OFFSET):
    """Power of one period in the wanted channel and the lower and upper adjacent channels."""
    record = np.asarray(record, dtype=complex)
    if record.ndim != 1 or len(record) < 16:
        raise RecordError("record needs one period of at least 16 points")
    power = np.abs(np.fft.fft(record)) ** 2
    frequency = np.fft.fftfreq(len(record), 1 / sample_rate)
    return spectrum_channel_powers(power, frequency, sample_rate / len(record), width, offset)


def worse_side(lower_dbc, upper_dbc):
    return max(lower_dbc, upper_dbc)


def aclr_from_powers(wanted, lower, upper):
    """Adjacent over wanted channel power, the worse side."""
    if wanted <= 0:
        raise RecordError("no power in the wanted channel")
    sides = [-math.inf if side == 0 else 10 * math.log10(side / wanted) for side in (lower, upper)]
    return worse_side(*sides)


def aclr_dbc(record, sample_rate=SAMPLE_RATE, width=CHANNEL, offset=ADJACENT_OFFSET):
    return aclr_from_powers(*channel_powers(record, sample_rate, width, offset))


def rf_aclr_dbc(tones, centre_bin, spacing, width=CHANNEL, offset=ADJACENT_OFFSET):
    """ACLR of a real RF waveform from its one-sided line spectrum, about the line centre_bin."""
    tones = np.asarray(tones)
    reach = int(math.ceil((offset + width / 2) / spacing)) + 1
    if centre_bin - reach < 1 or centre_bin + reach >= len(tones):
        raise RecordError(f"spectrum of {len(tones)} lines does not reach the adjacent channels")
    lines = np.arange(centre_bin - reach, centre_bin + reach + 1)
    power = np.abs(tones[lines]) ** 2
    return aclr_from_powers(*spectrum_channel_powers(power, (lines - centre_bin) * spacing, spacing,
                                                     width, offset))


# BLOCKS
def pole(record, sample_rate, corner):
    """First-order low-pass on I and on Q, each a real path, over one period."""
    if corner <= 0:
        raise RecordError("filter corner must be positive")
    frequency = np.fft.fftfreq(len(record), 1 / sample_rate)
    response = 1 / (1 + 1j * frequency / corner)
    in_phase = np.fft.ifft(np.fft.fft(record.real) * response).real
    quadrature = np.fft.ifft(np.fft.fft(record.imag) * response).real
    return in_phase + 1j * quadrature


def lookup(axis, values, points, name):
    """Table look-up that refuses to extrapolate past the simulated range."""
    axis = np.asarray(axis, dtype=float)
    points = np.asarray(points, dtype=float)
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise RecordError(f"{name}: table axis must rise")
    if points.min() < axis[0] or points.max() > axis[-1]:
        raise RecordError(f"{name}: record reaches {points.min():.4g} to {points.max():.4g}, "
                          f"table holds {axis[0]:.4g} to {axis[-1]:.4g}")
    return np.interp(points, axis, np.asarray(values, dtype=float))


def rf_node_wave(envelope, third_ratio=1 / 3, phase_points=PHASE_POINTS):
    """RF-node voltage over one LO period for each envelope sample.

    A quarter-duty path carries the baseband on the LO fundamental and its conjugate on the
    third harmonic, at a third of the fundamental for 90 deg pulses.
    """
    theta = 2 * np.pi * np.arange(phase_points) / phase_points
    envelope = np.asarray(envelope)[:, None]
    wave = (envelope * np.exp(1j * theta)).real
    wave += third_ratio * (np.conj(envelope) * np.exp(3j * theta)).real
    return theta, wave


def fundamental(theta, wave):
    """Complex envelope at the LO fundamental of each row of a waveform over one LO period."""
    return 2 * np.mean(wave * np.exp(-1j * theta), axis=1)


def through_model(record, blocks, sample_rate=SAMPLE_RATE):
    """The record through filter, followers, mixing and transconductor at one corner.

    blocks holds the block-simulation tables and factors:
      corner_hz: filter pole
      follower_in, follower_out, sink_vds: per-side DC transfer against the source offset
      mixing_i, mixing_q: RF-node fundamental per volt of follower output, each path
      gate_ratio: gate voltage over RF-node voltage at f_LO
      gm_vd, gm_ip, gm_in, gm_dp, gm_dn: drain currents and cascode sources against the
        differential gate voltage
      tank_dc, tank_per_amp: tank DC and the differential tank voltage per ampere of
        differential drain current at f_LO (complex)
    """
    filtered = pole(record, sample_rate, blocks["corner_hz"])
    axis = blocks["follower_in"]
    paths = []
    sink = []
    for component in (filtered.real, filtered.imag):
        plus = lookup(axis, blocks["follower_out"], component / 2, "follower")
        minus = lookup(axis, blocks["follower_out"], -component / 2, "follower")
        paths.append(plus - minus)
        sink.append(lookup(axis, blocks["sink_vds"], component / 2, "sink"))
        sink.append(lookup(axis, blocks["sink_vds"], -component / 2, "sink"))
    rf_envelope = blocks["mixing_i"] * paths[0] + 1j * blocks["mixing_q"] * paths[1]

    theta, rf = rf_node_wave(rf_envelope)
    gate = blocks["gate_ratio"] * rf
    vd = blocks["gm_vd"]
    current_p = lookup(vd, blocks["gm_ip"], gate, "transconductor")
    current_n = lookup(vd, blocks["gm_in"], gate, "transconductor")
    current = fundamental(theta, current_p - current_n)

    tank = (blocks["tank_per_amp"] * current[:, None] * np.exp(1j * theta)).real
    cascode_p = blocks["tank_dc"] + tank / 2 - lookup(vd, blocks["gm_dp"], gate, "cascode")
    cascode_n = blocks["tank_dc"] - tank / 2 - lookup(vd, blocks["gm_dn"], gate, "cascode")
    return {
        "aclr_dbc": aclr_dbc(current, sample_rate),
        "gm_peak_a": max(current_p.max(), current_n.max()),
        "gm_bias_a": float(np.interp(0.0, vd, blocks["gm_ip"])),
        "sink_vds_min_v": min(values.min() for values in sink),
        "cascode_vds_max_v": max(cascode_p.max(), cascode_n.max()),
        "tank_swing_peak_v": np.abs(tank).max() / 2,
        "rf_peak_v": np.abs(rf).max(),
    }


def tone_counter_im3_dbc(rf_amplitude, gate_ratio, gm_vd, gm_ip, gm_in, points=64):
    """Counter-IM3 of one upper-sideband tone through the whole transconductor curve."""
    envelope = rf_amplitude * np.exp(2j * np.pi * np.arange(points) / points)
    theta, rf = rf_node_wave(envelope)
    gate = gate_ratio * rf
    current = fundamental(theta, lookup(gm_vd, gm_ip, gate, "transconductor")
                          - lookup(gm_vd, gm_in, gate, "transconductor"))
    tones = np.fft.fft(current) / points
    return 20 * math.log10(abs(tones[-3]) / abs(tones[1]))


# TRANSIENT FIGURES
def cutoff_fraction(time, current, threshold):
    """Share of the time that a drain current spends under the threshold, by time weight."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise RecordError("current needs a rising time axis of its own length")
    weight = np.diff(time)
    below = (current[:-1] < threshold) & (current[1:] < threshold)
    return float(weight[below].sum() / weight.sum())
