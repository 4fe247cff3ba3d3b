"""Behavioural model of the Recqmod modulator, one equation a function."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
F_CLOCK = 1.4e9
F_LO = F_CLOCK / 2
F_BB = F_CLOCK / 256
F_IMAGE_BEAT = 2 * F_LO - 2 * F_BB  # LO third-harmonic image less the wanted tone
F_WANTED_DOUBLE = 2 * F_LO + 2 * F_BB
# The mid band's clock is 704 times the tone, so one baseband period holds 352 LO periods.
F_CLOCK_MID = 704 * F_BB
F_LO_MID = F_CLOCK_MID / 2
NOISE_OFFSET = 31e6
LOAD_OHM = 50.0
SOURCE_OHM = 3e3
SOURCE_PEAK_DIFF = 0.1 * math.sqrt(2)


# LO FUNDAMENTAL
def pulse_fundamental(width_deg):
    """Fundamental of one unit pulse train of the given width (0.45 at 90 deg)."""
    return 2 / math.pi * math.sin(math.radians(width_deg) / 2)


def path_fundamental(width_a_deg, width_b_deg):
    """A path is switched with + in one phase and - half a period later, so both pulses add."""
    return pulse_fundamental(width_a_deg) + pulse_fundamental(width_b_deg)


def quadrature_skew_deg(widths_deg):
    """Q edges late by d widen LO0 and LO180 to 90 + d and narrow LO90 and LO270 to 90 - d."""
    w0, w90, w180, w270 = widths_deg
    return (w0 + w180 - w90 - w270) / 4


def skew_gain_error(skew_deg):
    """I/Q gain ratio that a skew alone gives through the pulse widths."""
    return math.sin(math.radians(90 + skew_deg) / 2) / math.sin(math.radians(90 - skew_deg) / 2)


# IMAGE REJECTION
def image_rejection_dbc(gain_ratio, phase_error_deg):
    """Wanted over image for paths with gain ratio g and phase error phi."""
    g = gain_ratio
    phi = math.radians(phase_error_deg)
    wanted = 1 + 2 * g * math.cos(phi) + g * g
    image = 1 - 2 * g * math.cos(phi) + g * g
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


# LO LEAKAGE
def lo_leakage_dbc(offset_i, offset_q, amplitude):
    """Both pair offsets mix to f_LO through the same fundamental as the tone, in quadrature."""
    if amplitude <= 0:
        raise ValueError("tone amplitude must be positive")
    leak = math.hypot(offset_i, offset_q)
    if leak == 0:
        return -math.inf
    return 20 * math.log10(leak / amplitude)


# COUNTER-IM3
def counter_im3_dbc(g1, g3, rf_amplitude, follower_hd3=0.0, third_ratio=1 / 3):
    """Third order of the transconductor on the wanted tone and the LO third-harmonic image, with
    the path's HD3 on the same counter sideband.

    i = g1 v + g3 v^3 with v = A cos(w1 t) + B cos(w3 t + phi) gives (3/4) g3 A^2 B e^(j phi) at
    w3 - 2 w1, against g1 A for the wanted tone. third_ratio is B e^(j phi) / A (1/3 for ideal
    quarter pulses), where phi is the image's phase less three times the wanted tone's
    (third_image_ratio). g3 may be complex, with the common-mode remix added (remix_g3).
    follower_hd3 is the path's HD3 as a signed or complex ratio to its fundamental
    (third_harmonic_ratio), so the two terms add with their phases and may partly cancel. Both
    are taken at the baseband phase of a DC run, and any other baseband phase turns both by four
    times as much, so their sum holds.
    """
    ratio = abs(transconductor_counter_ratio(g1, g3, rf_amplitude, third_ratio) + follower_hd3)
    if ratio == 0:
        return -math.inf
    return 20 * math.log10(ratio)


def transconductor_counter_ratio(g1, g3, rf_amplitude, third_ratio=1 / 3):
    """The transconductor's counter tone over the wanted tone, (3/4) (g3/g1) A^2 B/A, as a phasor."""
    return 0.75 * (g3 / g1) * rf_amplitude ** 2 * third_ratio


def third_image_ratio(fundamental, third):
    """The LO third-harmonic image against the wanted tone, as third_ratio of counter_im3_dbc.

    fundamental and third are the RF node's tones at f_LO and 3 f_LO per volt of baseband DC,
    both referred to the same time zero. A delay of the LO turns the third harmonic three times
    as far as the fundamental. The counter product holds the image once and the wanted tone's
    conjugate twice, against the wanted tone once, so third * conj(fundamental) / fundamental^2
    is free of the delay.
    """
    if fundamental == 0:
        raise ValueError("no fundamental")
    return third * np.conj(fundamental) / fundamental ** 2


def _parity_fit(x, y, span, powers, kind):
    """Least-squares coefficients of the given powers of x over |x| <= span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape:
        raise ValueError("x and y differ in length")
    inside = np.abs(x) <= span
    if inside.sum() < len(powers) + 2:
        raise ValueError(f"{inside.sum()} points within {span} are too few for an {kind} fit")
    basis = np.stack([x[inside] ** k for k in powers], axis=1)
    return np.linalg.lstsq(basis, y[inside], rcond=None)[0]


def odd_coefficients(x, y, span, order=5):
    """First- and third-order coefficients of an odd polynomial fitted over |x| <= span."""
    coefficients = _parity_fit(x, y, span, list(range(1, order + 1, 2)), "odd")
    return coefficients[0], coefficients[1]


def even_coefficients(x, y, span, order=4):
    """Constant and second-order coefficients of an even polynomial fitted over |x| <= span."""
    coefficients = _parity_fit(x, y, span, list(range(0, order + 1, 2)), "even")
    return coefficients[0], coefficients[1]


# COMMON-MODE REMIX
def remix_g3(g2, remix, impedance_dc, impedance_beat, impedance_double):
    """Third-order coefficient (complex) that the pair's common-mode current adds at the counter tone.

    Each side draws g2 v^2 from its drain node, which develops Z i there, and the differential
    transconductance moves by remix per volt of that common mode. On v = A cos(w1 t) + B cos(w3 t)
    the beat at w3 - w1 remixes with the wanted tone and the current at 2 w1 with the image, both
    onto w3 - 2 w1, with A^2 B (remix g2 / 2) (Z(w3 - w1) + Z*(2 w1) / 2). That is (3/4) A^2 B
    times the value returned here. A DC sweep's g3 already holds the same term with Z at DC, so
    Z(0) is taken off each impedance.
    """
    beat = impedance_beat - impedance_dc
    double = np.conj(impedance_double) - impedance_dc
    return 2 / 3 * remix * g2 * (beat + double / 2)


def remix_slope(g1_high, g1_low, level_high, level_low):
    """Differential transconductance per volt of drain common mode, from two DC sweeps."""
    if level_high == level_low:
        raise ValueError("the two sweeps sit at the same drain level")
    return (g1_high - g1_low) / (level_high - level_low)


def third_harmonic_ratio(c1, c3, amplitude):
    """HD3 (signed amplitude ratio) of y = c1 x + c3 x^3 for a tone of the given amplitude."""
    if c1 == 0:
        raise ValueError("no first-order term")
    return 0.25 * c3 * amplitude ** 2 / c1


# FILTER
def rc_filter_gain(frequency, r_source, r_filter, c_filter):
    """First-order pole of the filter capacitor with the source and filter resistors in series."""
    tau = (r_source + r_filter) * c_filter
    return 1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)


def rc_filter_corner(r_source, r_filter, c_filter):
    return 1 / (2 * math.pi * (r_source + r_filter) * c_filter)


# WANTED POWER
def wanted_amplitude(source_peak, baseband_gain, width_i_deg, width_q_deg, rf_gain):
    """SSB amplitude at RFOUT from the source tone, per-path pulse widths and RF-node to RFOUT gain.

    width_i_deg and width_q_deg are pairs (LO0, LO180) and (LO90, LO270).
    Each path adds half of its fundamental to the wanted sideband.
    """
    k_i = path_fundamental(*width_i_deg)
    k_q = path_fundamental(*width_q_deg)
    return source_peak * baseband_gain * (k_i + k_q) / 2 * rf_gain


def power_dbm(peak_volts, load_ohm=LOAD_OHM):
    if peak_volts <= 0:
        raise ValueError("amplitude must be positive")
    return 10 * math.log10(peak_volts ** 2 / 2 / load_ohm / 1e-3)


# NOISE
def baseband_noise_dbc_hz(density_v2_hz, amplitude):
    """SSB noise from the baseband paths over the wanted sideband.

    Each path's noise x(t) mixed by k cos(w t) lands k^2 S / 4 on each side; the I and Q paths
    add to k^2 S / 2 while the tone gives k^2 A^2 / 2, so the ratio is S / A^2 with S and A
    taken per path at the same node.
    """
    return 10 * math.log10(density_v2_hz / amplitude ** 2)


def output_noise_dbc_hz(density_v2_hz, wanted_peak):
    """Noise density at the output over the wanted sideband power at the same node."""
    return 10 * math.log10(density_v2_hz / (wanted_peak ** 2 / 2))


def combine_dbc(*contributions_dbc):
    return 10 * math.log10(sum(10 ** (c / 10) for c in contributions_dbc))


def worse_side(lower_dbc, upper_dbc):
    """The two sides of f_LO are reported by the worse, whichever order they come in."""
    return max(lower_dbc, upper_dbc)


def kt_bound_dbc_hz(temperature_c, wanted_dbm):
    """A matched loss gives at most kT at its output."""
    kt_dbm_hz = 10 * math.log10(BOLTZMANN * (temperature_c + 273.15) / 1e-3)
    return kt_dbm_hz - wanted_dbm


def thermal_density(resistance, temperature_c=27.0):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * resistance


def db20(x):
    return 20 * np.log10(np.abs(x))
