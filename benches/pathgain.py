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
RUNS = (("ip", +1), ("ip", -1), ("qp", +1), ("qp", -1))
PHASE_NAMES = ("lo0_v", "lo90_v", "lo180_v", "lo270_v")


class Band:
    """One band as the path-gain runs see it: the deck's title, the top instance's BAND level, the
    clock (frequency as deck text, and edge), f_LO, the RF and LO nodes, the window and the step
    control."""

    def __init__(self, title, band, clock, edge, f_lo, rf_nodes, lo_nodes, clock_start, window_start,
                 step_cap, reference_step_cap, window_periods=8, release=("2n", "2.1n"), rf_release=None,
                 lo_referred=False, dc_at_tone=False):
        self.title = title
        self.band = band
        self.clock = clock
        self.edge = edge
        self.f_lo = f_lo
        self.rf_nodes = rf_nodes
        self.lo_nodes = lo_nodes
        self.clock_start = clock_start
        self.window_start = window_start
        self.window_periods = window_periods
        self.step_cap = step_cap
        self.reference_step_cap = reference_step_cap
        self.release = release
        self.rf_release = rf_release
        self.lo_referred = lo_referred
        self.dc_at_tone = dc_at_tone

    @property
    def window_end(self):
        return self.window_start + self.window_periods / self.f_lo

    @property
    def saved(self):
        """The nodes that each DC run writes after its time: the RF node, then LOM0 where the band
        refers its tones to the LO."""
        return (*self.rf_nodes, *self.lo_nodes[:1 if self.lo_referred else 0])


# STEP CONTROL
# The path gains still rise by about 2.6% across the window at ss_cold, so the window's place and
# length belong to every figure, and only the step control is relaxed. An 8 ps cap on the KLU
# solver keeps a sample's skew, gain mismatch and image rejection within 0.006 deg, 0.005 points
# and 0.03 dB of the 4 ps cap on the sparse solver (reference), while a 10 ps cap moved them by
# up to 0.021 deg, 0.027 points and 0.64 dB.
LOW = Band("Recqmod path gain and LO windows", 0, "1.4e9", "40p", qmod.F_LO, ("xdut.rfp", "xdut.rfn"),
           ("xdut.lo0", "xdut.lo90", "xdut.lo180", "xdut.lo270"),
           clock_start=3e-9, window_start=6e-9, step_cap="8p", reference_step_cap="4p")

# The mid LO has no reset and divides only about 8 ns after LOEN at ss_cold (it runs LOM0 and
# LOM270 at the clock rate until then), so LOEN is released at 0.5 ns, the window starts at 10 ns,
# and check_lo_running fails a run whose window still holds the start. A 4 ps cap on the KLU
# solver keeps two samples' skew, gain mismatch and phase error at tt within 0.011 deg, 0.003
# points and 0.005 deg of the 2 ps cap on the sparse solver (reference), and image rejection
# within 0.09 dB.
MID = Band("Recqmod mid-band path gain and LO windows", 1, "3.85e9", "20p", qmod.F_LO_MID,
           ("xdut.rfmp", "xdut.rfmn"), ("xdut.lom0", "xdut.lom90", "xdut.lom180", "xdut.lom270"),
           clock_start=1e-9, window_start=10e-9, step_cap="4p", reference_step_cap="2p",
           release=("0.5n", "0.6n"), rf_release=0.3e-9, lo_referred=True, dc_at_tone=True)

CLOCK_START = LOW.clock_start
WINDOW_START = LOW.window_start
WINDOW_PERIODS = LOW.window_periods
STEP_CAP = LOW.step_cap
REFERENCE_STEP_CAP = LOW.reference_step_cap


reference_setting = harness.reference_setting


def body(corner, band=LOW):
    """Whole circuit with its controls held for the op (reset, LOEN low) and released for the transient."""
    lines = [
        harness.supply(),
        harness.released_controls(*band.release),
        harness.clock(f"{band.clock_start}", band.clock, band.edge),
        harness.baseband(ac=True),
        harness.loads(),
        harness.top_instance(band.band),
    ]
    if band.rf_release is not None:
        lines.append(rf_start(band))
    return "\n".join(lines)


def rf_start(band):
    """The RF nodes held at the follower outputs' mean for the op and released before LOEN rises.

    With every switch open the RF node has no DC path, and the op leaves it near 0 V. From there
    the LO start would step it by about 0.3 V, which the gate coupling passes to the
    transconductor and takes about 100 ns to recover from. The follower level is where the RF
    node sits while the LO runs.
    """
    lines = ["Bfollow follow 0 V = (v(xdut.oip) + v(xdut.oin) + v(xdut.oqp) + v(xdut.oqn)) / 4"]
    for index, node in enumerate(band.rf_nodes):
        release = f"u({band.rf_release:g} - time)"
        lines.append(f"Bstart{index} {node} follow I = (v({node}) - v(follow)) * {release}")
    return "\n".join(lines)


def control(corner, reference=False, band=LOW):
    """op and ac at the tone, then one short transient for each sign of a DC on each path."""
    stop = band.window_end + 0.2e-9
    cap = band.reference_step_cap if reference else band.step_cap
    lines = [
        "option noinit",
        *([] if reference else ["option klu"]),
        "op",
        *[f"let {name} = v({node})" for name, node in zip(PHASE_NAMES, band.lo_nodes)],
        "let offset_i_v = v(xdut.oip) - v(xdut.oin)", "let offset_q_v = v(xdut.oqp) - v(xdut.oqn)",
        *[f'echo "{name} = $&{name}"' for name in (*PHASE_NAMES, "offset_i_v", "offset_q_v")],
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
    if band.dc_at_tone:
        # The DC is the tone's peak after the filter's rolloff, so that the RF path after the
        # switches runs at the level of the single sideband's constant envelope.
        lines += [
            f"let step_dc = {qmod.SOURCE_PEAK_DIFF:.9g} * (gain_i_mag + gain_q_mag) / 2",
            'echo "step_dc = $&step_dc"',
            "let plus_dc = step_dc / 2", "let minus_dc = -step_dc / 2",
            "set plus_dc = $&plus_dc", "set minus_dc = $&minus_dc",
        ]
        level = {+1: "$plus_dc", -1: "$minus_dc"}
    else:
        level = {sign: f"{sign * STEP_DC / 2}" for sign in (+1, -1)}
    rf = " ".join(f"v({node})" for node in band.saved)
    for index, (path, sign) in enumerate(RUNS):
        other = "in" if path == "ip" else "qn"
        lines += [
            "alter vacip dc = 0", "alter vacin dc = 0", "alter vacqp dc = 0", "alter vacqn dc = 0",
            f"alter vac{path} dc = {level[sign]}",
            f"alter vac{other} dc = {level[-sign]}",
            f"tran {cap} {stop} 0 {cap}",
            f"wrdata rf{index}.txt {rf}",
        ]
        if index == 0:
            lines.append("wrdata lo.txt " + " ".join(f"v({node})" for node in band.lo_nodes))
    return "\n".join(lines)


OP_NAMES = ["lo0_v", "lo90_v", "lo180_v", "lo270_v", "offset_i_v", "offset_q_v",
            "gain_i_mag", "gain_q_mag", "gain_i_deg", "gain_q_deg", "baseband_i_mag"]


def fundamental(time, value, start, periods=WINDOW_PERIODS, frequency=qmod.F_LO):
    """Complex peak amplitude at f_LO over whole LO periods, phase referred to time zero."""
    period = periods / frequency
    tones = spectrum.tone_amplitudes(time, value, start, period=period, points=periods * 256)
    return tones[periods] * np.exp(-2j * np.pi * frequency * start)


def path_response(folder, band=LOW, step_dc=STEP_DC):
    """RF-node fundamental per volt of differential DC at the source, for I and Q.

    Taken from the source rather than the follower outputs, so the followers' own droop under the
    switched RF node counts.
    """
    responses = {}
    for path, runs in (("i", (0, 1)), ("q", (2, 3))):
        tones = []
        for index in runs:
            data = spectrum.read_wrdata(folder / f"rf{index}.txt", columns=1 + len(band.saved))
            tone = fundamental(data[:, 0], data[:, 1] - data[:, 2], band.window_start, band.window_periods,
                               band.f_lo)
            if band.lo_referred:
                tone /= lo_phasor(data[:, 0], data[:, 3], band.window_start, band.window_periods, band.f_lo)
            tones.append(tone)
        responses[path] = (tones[0] - tones[1]) / (2 * step_dc)
    return responses


def lo_phasor(time, lom0, start, periods, f_lo):
    """Unit phasor of LOM0's fundamental in the window.

    The mid LO has no reset, and its divider can come out of the enable in either state, so two runs
    may differ by half an LO period. Each run's tones are referred to its own LOM0.
    """
    tone = fundamental(time, lom0, start, periods, f_lo)
    if not abs(tone) > 0.1:
        raise spectrum.WaveformError(f"LOM0 has no fundamental in the window ({abs(tone):.3g} V)")
    return tone / abs(tone)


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


def check_lo_running(time, phases, level, start, stop, period):
    """Every phase must pulse once an LO period throughout [start, stop], or the window holds the
    LO's start-up rather than its running state."""
    for name, value in zip(lo.PHASES, phases):
        starts = np.array([a for a, b in lo.pulses(time, value, level) if start <= a and b <= stop])
        periods = int(round((stop - start) / period))
        if len(starts) < periods - 1:
            raise spectrum.WaveformError(f"{name}: {len(starts)} pulses in a window of {periods} LO periods")
        steps = np.diff(starts)
        if np.any(np.abs(steps - period) > 0.05 * period):
            raise spectrum.WaveformError(f"{name}: pulses {1e12 * steps.min():.1f} to {1e12 * steps.max():.1f} "
                                         f"ps apart in the window, the LO period is {1e12 * period:.1f} ps")


def lo_widths(folder, vdd, band=LOW):
    data = spectrum.read_wrdata(folder / "lo.txt", columns=5)
    if band.lo_referred:
        check_lo_running(data[:, 0], data[:, 1:].T, vdd / 2, band.window_start, band.window_end,
                         1 / band.f_lo)
    return lo.pulse_widths_deg(data[:, 0], data[:, 1:].T, vdd / 2, band.window_start, band.window_end,
                               1 / band.f_lo)


def measure(corner, environ=None, band=LOW):
    reference = reference_setting(environ)
    text = harness.deck(corner, band.title, body(corner, band), control(corner, reference, band))
    names = OP_NAMES + (["step_dc"] if band.dc_at_tone else [])
    values = harness.run_ngspice(corner, "pathgain", text, names)
    lo.check_lo_off([values[name] for name in PHASE_NAMES])
    step_dc = values.get("step_dc", STEP_DC)
    if not step_dc > 0:
        raise harness.BenchError(f"the DC step is {step_dc} V")
    responses = path_response(corner.folder, band, step_dc)
    ratio, phase, k_i, k_q = path_errors(values, responses)
    widths, centres = lo_widths(corner.folder, corner.vdd, band)
    return {"values": values, "gain_ratio": ratio, "phase_error_deg": phase, "k_i": k_i, "k_q": k_q,
            "widths_deg": widths, "centres_deg": centres, "responses": responses, "step_dc": step_dc}
