"""Production DC test: the sequencer in Icarus holds each LO state while the tester reads the ATB.

The whole circuit runs on transistors with the LO clock stopped, CLKP low and CLKN high. The RTL
of rtl/test_sequencer.sv runs inside ngspice through d_cosim, from its reset and the divider's RSTB
release to done. The tester drives a differential DC onto both baseband pairs through the 3 kohm
sources, sinks 10 uA from each ATB pin and reads both pins at the end of every held state.
"""

import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import spectrum  # noqa: E402

import harness  # noqa: E402

RTL = harness.ROOT / "rtl" / "test_sequencer.sv"
CLOCK_PERIOD = 20e-9
START = 200e-9
CLOCK_FILE = "tester_clock.txt"

# TESTER SETTINGS
DIFF_I = 0.050  # differential DC on the I pair
DIFF_Q = 0.030  # on the Q pair, unlike I so that a swap shows
LOAD = 10e-6

# TESTER LIMITS
# The follower's DC gain is 0.93 to 0.97 over the corners, so q0 - q2 reads about 2 x 0.95 x DIFF_I.
DIFF_GAIN = 0.95
DIFF_TOLERANCE = 0.005
# The single-ended levels follow the poly corner through VCMBB, from 0.252 V at ss_cold_rlow to
# 0.467 V at ff_hot_rhigh, so the window leaves 30 mV beyond that spread. The differential and
# all-off readings do the screening.
LEVEL_WINDOW = (0.22, 0.50)
DRIFT_MAX = 0.005
OFF_DROP_MIN = 0.030
HOLD_MIN = 160e-9
HOLD_TOLERANCE = 1e-9  # state boundaries are read from the sampled pads
READ_BEFORE_END = 2e-9
DRIFT_SPAN = 120e-9

STATES = ("off", "q0", "q1", "q2", "q3")
SIGNALS = ("atbp", "atbn", "hold", "loen", "phase1", "phase0", "test", "step", "rstb", "done")
CONTROLS = ("hold", "loen", "phase1", "phase0")  # the levels that name a held state


# STEP CONTROL
class StepControl(NamedTuple):
    stop: float
    max_step: float | None  # None leaves ngspice's own cap, the 1 ns step
    digital_clock: bool
    xspice_trtol: int | None
    sequencer_delay: float | None
    klu: bool


# ngspice cuts trtol from 7 to 1 whenever a circuit holds XSPICE devices, and each edge of an
# analog tester clock cost about nine timepoints (4,082 in the reference run at tt, 941 now).
# The clock reaches the sequencer as d_source events, trtol is set back to 7, the cap is 5 ns,
# and the run stops 54 ns after done instead of 208 ns.
# d_cosim cannot take a step back: when the step that holds a clock edge runs past the
# sequencer's output delay, it shortens that step, and a retried step can end before the edge
# ("time reversal" from the Icarus shim). The output delay is therefore kept above the cap.
REFERENCE = StepControl(stop=1.3e-6, max_step=None, digital_clock=False, xspice_trtol=None,
                        sequencer_delay=None, klu=False)
CURRENT = StepControl(stop=1.15e-6, max_step=5e-9, digital_clock=True, xspice_trtol=7,
                      sequencer_delay=6e-9, klu=True)
TIME_STEP = 1e-9


def step_control(environ=None):
    """CURRENT, or REFERENCE when signoff sets reference=1."""
    return REFERENCE if harness.reference_setting(environ) else CURRENT


# DECK
def tester_clock(setting):
    """The 50 MHz tester clock's analog source, and the bridges and sources of the sequencer's inputs."""
    if not setting.digital_clock:
        source = f"Vclock tclk 0 pulse(0 1 {CLOCK_PERIOD / 2} 0.1n 0.1n {CLOCK_PERIOD / 2 - 0.1e-9} {CLOCK_PERIOD})"
        return [source], ["Atester [tclk trst tstart] [dclk drst dstart] tester_in"]
    return [], ["Atester [trst tstart] [drst dstart] tester_in",
                f".model tester_clock d_source input_file=\"{CLOCK_FILE}\"",
                "Aclock [dclk] tester_clock"]


def clock_events(stop):
    """d_source lines: low from 0, rising at each half period and falling at each period."""
    lines = ["0 0s"]
    period = 0
    while (period + 0.5) * CLOCK_PERIOD < stop:
        lines.append(f"{(period + 0.5) * CLOCK_PERIOD:.6e} 1s")
        lines.append(f"{(period + 1) * CLOCK_PERIOD:.6e} 0s")
        period += 1
    return "\n".join(lines) + "\n"


def body(corner, setting=CURRENT):
    vdd = corner.vdd
    clock_source, inputs = tester_clock(setting)
    delay = "" if setting.sequencer_delay is None else f" delay={setting.sequencer_delay}"
    return "\n".join([
        "* SUPPLY AND REFERENCE",
        "Vsupply vsup 0 pwl(0 0 5n {vdd})",
        "Rsupply vsup vdd 0.2",
        "Cdecouple vdd 0 2n",
        "Vground vss 0 0",
        "Iref vdd iref pwl(0 0 5n 10u)",
        "",
        "* LO CLOCK STOPPED",
        harness.clock(None),
        "",
        "* TESTER CLOCK, RESET AND START",
        *clock_source,
        "Vreset trst 0 pwl(0 0 50n 0 50.1n 1)",
        f"Vstart tstart 0 pwl(0 0 {START} 0 {START + 0.1e-9} 1 {START + 2 * CLOCK_PERIOD} 1 "
        f"{START + 2 * CLOCK_PERIOD + 0.1e-9} 0)",
        "",
        "* SEQUENCER",
        # A threshold band would pass 0 -> x -> 1, which Verilog counts as two rising edges.
        ".model tester_in adc_bridge in_low=0.5 in_high=0.5",
        f".model pads_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n",
        f".model sequencer d_cosim simulation=\"ivlng\" sim_args=[\"test_sequencer.vvp\"]{delay}",
        *inputs,
        "Asequencer [dclk drst dstart] [dtest dstep drstb dloen dphase1 dphase0 dhold ddone] sequencer",
        "Apads [dtest dstep drstb dloen dphase1 dphase0 dhold ddone] "
        "[test_pad step_pad rstb_pad loen_pad phase1 phase0 hold done] pads_out",
        "Rtest test_pad test 1k",
        "Rstep step_pad step 1k",
        "Rrstb rstb_pad rstb 1k",
        "Rloen loen_pad loen 1k",
        "",
        "* DIFFERENTIAL DC, 3 KOHM EACH SIDE ON VCMBB",
        f"Bip sip 0 V = v(vcmbb) + {DIFF_I / 2}",
        f"Bin sin 0 V = v(vcmbb) - {DIFF_I / 2}",
        f"Bqp sqp 0 V = v(vcmbb) + {DIFF_Q / 2}",
        f"Bqn sqn 0 V = v(vcmbb) - {DIFF_Q / 2}",
        "Rip sip bbip 3k",
        "Rin sin bbin 3k",
        "Rqp sqp bbqp 3k",
        "Rqn sqn bbqn 3k",
        "",
        "* LOADS",
        "Rload rfout 0 50",
        "Cmeter vdet 0 10p",
        f"Iatbp atbp vss {LOAD}",
        f"Iatbn atbn vss {LOAD}",
        "",
        harness.top_instance(),
        *([".option klu"] if setting.klu else []),
    ])


def control(setting=CURRENT):
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    tran = f"tran {TIME_STEP} {setting.stop}"
    if setting.max_step is not None:
        tran += f" 0 {setting.max_step}"
    return "\n".join([
        *([f"set xtrtol={setting.xspice_trtol}"] if setting.xspice_trtol is not None else []),
        tran,
        f"wrdata dctest.txt {vectors}",
    ])


def compile_sequencer(folder):
    if shutil.which("iverilog") is None:
        raise harness.BenchError("iverilog is not installed")
    # The RTL carries no timescale, and d_cosim keeps ngspice's time in the Verilog units.
    timescale = folder / "timescale.v"
    timescale.write_text("`timescale 1ns/1ps\n")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "test_sequencer.vvp"), str(timescale),
                             str(RTL)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise harness.BenchError(f"iverilog failed: {result.stderr.strip()}")


# READING
def read_table(path):
    """Time and the saved signals, as ngspice's wrdata writes them with one time column."""
    try:
        data = spectrum.read_wrdata(path, 1 + len(SIGNALS))
    except spectrum.WaveformError as error:
        raise harness.BenchError(str(error)) from error
    return dict(zip(("time",) + SIGNALS, data.T))


def held_states(table, vdd):
    """Stretches with hold high and LOEN and the phase bits steady, named by those levels."""
    time = table["time"]
    high = table["hold"] > vdd / 2
    if high[0] or high[-1]:
        raise harness.BenchError("hold is high at an end of the run")
    loen = table["loen"] > vdd / 2
    phase = 2 * (table["phase1"] > vdd / 2) + (table["phase0"] > vdd / 2)
    names = np.where(high, np.where(loen, phase, -1), -2)
    states = []
    first = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or names[index] != names[first]:
            start, end = edge_time(table, first, vdd), edge_time(table, index, vdd)
            # A sample taken where the two phase bits pass each other names a state of no length.
            if names[first] != -2 and end - start >= HOLD_TOLERANCE:
                label = "off" if names[first] == -1 else f"q{names[first]}"
                states.append((label, start, end))
            first = index
    return states


def edge_time(table, index, vdd):
    """Where the last of the controls that change between samples index - 1 and index crosses vdd / 2.

    The crossing is interpolated, so that the hold times do not depend on the step control.
    """
    time = table["time"]
    if index <= 0 or index >= len(time):
        return time[min(max(index, 0), len(time) - 1)]
    crossings = []
    for name in CONTROLS:
        before, after = table[name][index - 1], table[name][index]
        if (before > vdd / 2) != (after > vdd / 2):
            share = (vdd / 2 - before) / (after - before)
            crossings.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return max(crossings, default=time[index])


def level_at(table, name, moment):
    return float(np.interp(moment, table["time"], table[name]))


def judge(table, vdd):
    """The tester's readings and the list of failed limits."""
    failures = []
    states = held_states(table, vdd)
    names = [state[0] for state in states]
    if not states:
        raise harness.BenchError("hold never rose")
    hold_min = min(end - start for _, start, end in states)
    figures = {"hold_min_ns": hold_min * 1e9}
    if hold_min < HOLD_MIN - HOLD_TOLERANCE:
        failures.append(f"a state is held {hold_min * 1e9:.0f} ns")
    if names != list(STATES):
        failures.append(f"held states {' '.join(names)}, not {' '.join(STATES)}")
        return figures, failures

    readings = {}
    for name, start, end in states:
        moment = end - READ_BEFORE_END
        earlier = moment - DRIFT_SPAN
        readings[name] = {pin: (level_at(table, pin, moment), level_at(table, pin, moment) -
                                level_at(table, pin, earlier)) for pin in ("atbp", "atbn")}

    off_drop = min(-readings["off"][pin][1] for pin in ("atbp", "atbn"))
    figures["off_drop_mv"] = off_drop * 1e3
    if off_drop < OFF_DROP_MIN:
        failures.append(f"all-off: an RF node is held ({off_drop * 1e3:.1f} mV drop)")

    levels = [readings[name][pin][0] for name in STATES[1:] for pin in ("atbp", "atbn")]
    drifts = [abs(readings[name][pin][1]) for name in STATES[1:] for pin in ("atbp", "atbn")]
    figures["level_min_v"] = min(levels)
    figures["level_max_v"] = max(levels)
    figures["drift_max_mv"] = max(drifts) * 1e3
    for name in STATES[1:]:
        for pin in ("atbp", "atbn"):
            level, drift = readings[name][pin]
            if not LEVEL_WINDOW[0] <= level <= LEVEL_WINDOW[1]:
                failures.append(f"{name} {pin}: {level:.3f} V outside the window")
            if abs(drift) > DRIFT_MAX:
                failures.append(f"{name} {pin}: drifts {drift * 1e3:.1f} mV, node not held")

    def difference(name):
        return readings[name]["atbp"][0] - readings[name]["atbn"][0]

    pairs = (("diff_i_mv", "q0", "q2", 2 * DIFF_GAIN * DIFF_I),
             ("diff_q_mv", "q1", "q3", -2 * DIFF_GAIN * DIFF_Q))
    for label, first, second, target in pairs:
        value = difference(first) - difference(second)
        figures[label] = value * 1e3
        if abs(value - target) > DIFF_TOLERANCE:
            failures.append(f"{first} - {second}: {value * 1e3:.1f} mV against {target * 1e3:.1f} mV")

    end = table["time"][-1]
    rest = {"test": 0, "rstb": 1, "loen": 1, "step": 0, "done": 1}
    for name, expected in rest.items():
        if (level_at(table, name, end) > vdd / 2) != bool(expected):
            failures.append(f"after done: {name} is not {expected}")
    return figures, failures


def main():
    corner = harness.Corner()
    setting = step_control()
    compile_sequencer(corner.folder)
    if setting.digital_clock:
        (corner.folder / CLOCK_FILE).write_text(clock_events(setting.stop))
    text = harness.deck(corner, "Recqmod DC test with the sequencer in d_cosim", body(corner, setting),
                        control(setting))
    harness.run_ngspice(corner, "dctest", text, [])
    figures, failures = judge(read_table(corner.folder / "dctest.txt"), corner.vdd)
    for failure in failures:
        print(f"dctest: {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    try:
        main()
    except harness.BenchError as error:
        print(f"dctest: {error}", file=sys.stderr)
        sys.exit(1)
