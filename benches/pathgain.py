"""Path gain and phase of both baseband paths, from the RF-node fundamental with a DC on each path.

The RF node holds its voltage between phases, so a late buffer or a gap between pulses changes
each path's window. The window is read where it matters, at the RF node, rather than from the
gate pulse widths.
"""

import numpy as np

from model import lo, qmod, spectrum

import harness

STEP_DC = 0.06
LOW_FREQUENCY = 1e3
CLOCK_START = 3e-9
WINDOW_START = 6e-9
WINDOW_PERIODS = 8
RUNS = (("ip", +1), ("ip", -1), ("qp", +1), ("qp", -1))

# STEP CONTROL
# The path gains still rise by about 2.6% across the window at ss_cold, so the window's place and
# length belong to every figure, and only the step control is relaxed. An 8 ps cap on the KLU
# solver keeps a sample's skew, gain mismatch and image rejection within 0.006 deg, 0.005 points
# and 0.03 dB of the 4 ps cap on the sparse solver (reference), while a 10 ps cap moved them by
# up to 0.021 deg, 0.027 points and 0.64 dB.
STEP_CAP = "8p"
REFERENCE_STEP_CAP = "4p"


reference_setting = harness.reference_setting


def body(corner):
    """Whole circuit with its controls held for the op (reset, LOEN low) and released for the transient."""
    return "\n".join([
        harness.supply(),
        harness.released_controls(),
        harness.clock(f"{CLOCK_START}"),
        harness.baseband(ac=True),
        harness.loads(),
        harness.top_instance(),
    ])


def control(corner, reference=False):
    """op and ac at the tone, then one short transient for each sign of a DC on each path."""
    stop = WINDOW_START + WINDOW_PERIODS / qmod.F_LO + 0.2e-9
    cap = REFERENCE_STEP_CAP if reference else STEP_CAP
    lines = [
        "option noinit",
        *([] if reference else ["option klu"]),
        "op",
        "let lo0_v = v(xdut.lo0)", "let lo90_v = v(xdut.lo90)",
        "let lo180_v = v(xdut.lo180)", "let lo270_v = v(xdut.lo270)",
        "let offset_i_v = v(xdut.oip) - v(xdut.oin)", "let offset_q_v = v(xdut.oqp) - v(xdut.oqn)",
        *[f'echo "{name} = $&{name}"' for name in
          ("lo0_v", "lo90_v", "lo180_v", "lo270_v", "offset_i_v", "offset_q_v")],
        f"ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}",
        "let low_i = mag(v(xdut.oip) - v(xdut.oin))", "let low_q = mag(v(xdut.oqp) - v(xdut.oqn))",
        f"ac lin 1 {qmod.F_BB} {qmod.F_BB}",
        "let gain_i = v(xdut.oip) - v(xdut.oin)", "let gain_q = v(xdut.oqp) - v(xdut.oqn)",
        "let baseband_i_mag = mag(gain_i)",
        "let gain_i_mag = mag(gain_i) / ac1.low_i", "let gain_q_mag = mag(gain_q) / ac1.low_q",
        "let gain_i_deg = 180 / pi * cph(gain_i)", "let gain_q_deg = 180 / pi * cph(gain_q)",
        *[f'echo "{name} = $&{name}"' for name in
          ("gain_i_mag", "gain_q_mag", "gain_i_deg", "gain_q_deg", "baseband_i_mag")],
        "alter vacip ac = 0", "alter vacin ac = 0", "alter vacqp ac = 0", "alter vacqn ac = 0",
    ]
    for index, (path, sign) in enumerate(RUNS):
        other = "in" if path == "ip" else "qn"
        lines += [
            "alter vacip dc = 0", "alter vacin dc = 0", "alter vacqp dc = 0", "alter vacqn dc = 0",
            f"alter vac{path} dc = {sign * STEP_DC / 2}",
            f"alter vac{other} dc = {-sign * STEP_DC / 2}",
            f"tran {cap} {stop} 0 {cap}",
            f"wrdata rf{index}.txt v(xdut.rfp) v(xdut.rfn)",
        ]
        if index == 0:
            lines.append("wrdata lo.txt v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)")
    return "\n".join(lines)


OP_NAMES = ["lo0_v", "lo90_v", "lo180_v", "lo270_v", "offset_i_v", "offset_q_v",
            "gain_i_mag", "gain_q_mag", "gain_i_deg", "gain_q_deg", "baseband_i_mag"]


def fundamental(time, value, start, periods=WINDOW_PERIODS, frequency=qmod.F_LO):
    """Complex peak amplitude at f_LO over whole LO periods, phase referred to time zero."""
    period = periods / frequency
    tones = spectrum.tone_amplitudes(time, value, start, period=period, points=periods * 256)
    return tones[periods] * np.exp(-2j * np.pi * frequency * start)


def path_response(folder):
    """RF-node fundamental per volt of differential DC at the source, for I and Q.

    Taken from the source rather than the follower outputs, so the followers' own droop under the
    switched RF node counts.
    """
    responses = {}
    for path, runs in (("i", (0, 1)), ("q", (2, 3))):
        rf = []
        for index in runs:
            data = spectrum.read_wrdata(folder / f"rf{index}.txt", columns=3)
            rf.append(fundamental(data[:, 0], data[:, 1] - data[:, 2], WINDOW_START))
        responses[path] = (rf[0] - rf[1]) / (2 * STEP_DC)
    return responses


def path_errors(values, responses):
    """Whole-path gain ratio and phase error of I against Q, source to RF-node fundamental.

    The DC runs give each path from the source to the RF node; the ac run adds the filter and
    follower response at the tone against their response near DC.
    """
    gain_i = values["gain_i_mag"] * abs(responses["i"])
    gain_q = values["gain_q_mag"] * abs(responses["q"])
    lo_phase = np.degrees(np.angle(responses["q"] / responses["i"])) - 90
    lo_phase = (lo_phase + 180) % 360 - 180
    baseband_phase = values["gain_q_deg"] - values["gain_i_deg"]
    return gain_i / gain_q, lo_phase + baseband_phase, abs(responses["i"]), abs(responses["q"])


def lo_widths(folder, vdd):
    data = spectrum.read_wrdata(folder / "lo.txt", columns=5)
    return lo.pulse_widths_deg(data[:, 0], data[:, 1:].T, vdd / 2, WINDOW_START,
                               WINDOW_START + WINDOW_PERIODS / qmod.F_LO)


def measure(corner, environ=None):
    reference = reference_setting(environ)
    text = harness.deck(corner, "Recqmod path gain and LO windows", body(corner), control(corner, reference))
    values = harness.run_ngspice(corner, "pathgain", text, OP_NAMES)
    lo.check_lo_off([values[name] for name in ("lo0_v", "lo90_v", "lo180_v", "lo270_v")])
    responses = path_response(corner.folder)
    ratio, phase, k_i, k_q = path_errors(values, responses)
    widths, centres = lo_widths(corner.folder, corner.vdd)
    return {"values": values, "gain_ratio": ratio, "phase_error_deg": phase, "k_i": k_i, "k_q": k_q,
            "widths_deg": widths, "centres_deg": centres}
