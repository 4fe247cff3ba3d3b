"""LTE-like multitone on transistors, and the same record through the model at the bench's corner.

The whole circuit runs one period of a 16-tone record, and ACLR, the transconductor's drain
currents, the cascode and sink voltages are read from that transient. The model takes its tables
from block runs at the same corner: one deck holds LO0 on through the test controls and takes the
operating point, the gate and tank ratios at the wanted tone, the follower's DC transfer with its
sink Vds, and the transconductor's drain currents and cascode sources against a differential gate
voltage. The path gain bench gives the filter pole and each path's RF-node fundamental.
"""

import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import lte, qmod, spectrum  # noqa: E402

import harness  # noqa: E402
import pathgain  # noqa: E402

CLOCK_START = 3e-9
WINDOW_START = 300e-9
STEP = 5e-12
GRID_POINTS = 2 ** 17
LO_BIN = round(qmod.F_LO / lte.TRANSIENT_SPACING)
CUTOFF_SHARE = 0.1
TRANSIENT_TIMEOUT = 6 * 3600
PAIR = ("xm1a", "xm1b", "xm2a", "xm2b")
SINKS = ("ip", "in", "qp", "qn")
WAVES = ["vrf", "vgate", "drain_p", "drain_n", "cascode_p", "cascode_n",
         *[f"sink_{side}" for side in SINKS]]


def slope_at_zero(axis, values, span):
    """Slope of a straight-line fit over |axis| <= span."""
    inside = np.abs(axis) <= span
    if inside.sum() < 3:
        raise harness.BenchError("too few points for a slope")
    return np.polyfit(axis[inside], values[inside], 1)[0]


def transconductance_diff(tables):
    """Small-signal differential drain current per volt of differential RF-node voltage."""
    current = tables["gm_ip"] - tables["gm_in"]
    return abs(tables["gate"]) * slope_at_zero(tables["gm_vd"], current, 0.01)


def model_blocks(tables, path):
    """The factors that model/lte.py takes, from the block tables and the path gain run."""
    values = path["values"]
    rolloff = (values["gain_i_mag"] + values["gain_q_mag"]) / 2
    if not 0 < rolloff < 1:
        raise harness.BenchError(f"filter roll-off {rolloff} at the tone")
    corner_hz = qmod.F_BB / math.sqrt(1 / rolloff ** 2 - 1)

    # follower gain per source volt, for the mixing factor per follower volt
    follower_gain = slope_at_zero(tables["follower_in"], tables["follower_out"], 0.01)
    g1 = transconductance_diff(tables)
    return {
        "corner_hz": corner_hz,
        "follower_in": tables["follower_in"], "follower_out": tables["follower_out"],
        "sink_vds": tables["sink_vds"],
        "mixing_i": path["k_i"] / follower_gain, "mixing_q": path["k_q"] / follower_gain,
        "gate_ratio": abs(tables["gate"]),
        "gm_vd": tables["gm_vd"], "gm_ip": tables["gm_ip"], "gm_in": tables["gm_in"],
        "gm_dp": tables["gm_dp"], "gm_dn": tables["gm_dn"],
        "tank_dc": tables["values"]["tank_dc_v"],
        "tank_per_amp": tables["tank"] / g1,
    }


# TRANSIENT ON TRANSISTORS
def envelope_source(name, node, bins, phases, amplitude, part):
    """One part of the complex envelope, a sum of the record's tones, as a behavioural source."""
    terms = [f"{amplitude:.6e} * {part}(2 * pi * {bin_index * lte.TRANSIENT_SPACING:.6f} * time + {phase:.9f})"
             for bin_index, phase in zip(bins, phases)]
    return f"B{name} {node} 0 V = " + "\n+ + ".join(terms)


def device(path):
    return f"@m.xdut.xgm.{path}.msky130_fd_pr__nfet_01v8[id]"


def transient_body(bins, phases, amplitude):
    """Whole circuit in normal mode, the record on each path through 3 kohm a side.

    The controls hold reset and LOEN low for the operating point and release them before the
    clock starts, so that the divider starts from a defined state.
    """
    drive = []
    for path, envelope in (("i", "envi"), ("q", "envq")):
        drive += [f"B{path}p s{path}p 0 V = v(vcmbb) + v({envelope}) / 2",
                  f"B{path}n s{path}n 0 V = v(vcmbb) - v({envelope}) / 2",
                  f"R{path}p s{path}p bb{path}p 3k",
                  f"R{path}n s{path}n bb{path}n 3k"]
    saved = ["v(rfout)", "v(xdut.rfp)", "v(xdut.rfn)", "v(xdut.xgm.gp)", "v(xdut.xgm.gn)",
             "v(xdut.outp)", "v(xdut.outn)", "v(xdut.xgm.dp)", "v(xdut.xgm.dn)",
             *[device(path) for path in PAIR],
             *[f"v(xdut.o{side})" for side in SINKS], *[f"v(xdut.xfollow.t{side})" for side in SINKS]]
    return "\n".join([
        harness.supply(),
        harness.released_controls(),
        harness.clock(f"{CLOCK_START}"),
        envelope_source("envi", "envi", bins, phases, amplitude, "cos"),
        envelope_source("envq", "envq", bins, phases, amplitude, "sin"),
        *drive,
        harness.loads(),
        harness.top_instance(),
        *[f".save {vector}" for vector in saved],
    ])


def transient_control():
    stop = WINDOW_START + 1 / lte.TRANSIENT_SPACING + STEP
    return "\n".join([
        "option noinit",
        "op",
        f"let bias_p_ma = 1e3 * ({device('xm1a')} + {device('xm1b')})",
        f"let bias_n_ma = 1e3 * ({device('xm2a')} + {device('xm2b')})",
        'echo "bias_p_ma = $&bias_p_ma"',
        'echo "bias_n_ma = $&bias_n_ma"',
        f"tran {STEP} {stop} {WINDOW_START - 4 * STEP} {STEP}",
        "let vrf = v(xdut.rfp) - v(xdut.rfn)",
        "let vgate = v(xdut.xgm.gp) - v(xdut.xgm.gn)",
        f"let drain_p = {device('xm1a')} + {device('xm1b')}",
        f"let drain_n = {device('xm2a')} + {device('xm2b')}",
        "let cascode_p = v(xdut.outp) - v(xdut.xgm.dp)",
        "let cascode_n = v(xdut.outn) - v(xdut.xgm.dn)",
        *[f"let sink_{side} = v(xdut.o{side}) - v(xdut.xfollow.t{side})" for side in SINKS],
        "wrdata rfout.txt v(rfout)",
        "wrdata lte_waves.txt " + " ".join(WAVES),
    ])


def transient_figures(folder, bias_a):
    """ACLR and the transconductor, cascode and sink figures of the transient's window."""
    period = 1 / lte.TRANSIENT_SPACING
    rfout = spectrum.read_wrdata(folder / "rfout.txt")
    tones = spectrum.tone_amplitudes(rfout[:, 0], rfout[:, 1], WINDOW_START, period=period,
                                     points=GRID_POINTS)
    channel = np.abs(tones[LO_BIN - 8:LO_BIN + 9]) ** 2
    waves = spectrum.read_wrdata(folder / "lte_waves.txt", columns=len(WAVES) + 1)
    time = waves[:, 0]
    if time[0] > WINDOW_START + STEP or time[-1] < WINDOW_START + period - STEP:
        raise harness.BenchError(f"transient spans {time[0]:.4g} to {time[-1]:.4g} s")
    column = {name: waves[:, index + 1] for index, name in enumerate(WAVES)}
    drains = (column["drain_p"], column["drain_n"])
    return {
        "aclr_dbc": lte.rf_aclr_dbc(tones, LO_BIN, lte.TRANSIENT_SPACING),
        "channel_dbm": 10 * np.log10(channel.sum() / 2 / qmod.LOAD_OHM / 1e-3),
        "rf_peak_mv": 1e3 * np.abs(column["vrf"]).max(),
        "rf_rms_mv": 1e3 * np.sqrt(np.mean(column["vrf"] ** 2)),
        "gate_peak_mv": 1e3 * np.abs(column["vgate"]).max(),
        "gm_peak_ma": 1e3 * max(drain.max() for drain in drains),
        "gm_least_ma": 1e3 * min(drain.min() for drain in drains),
        "cutoff_pct": 100 * max(lte.cutoff_fraction(time, drain, CUTOFF_SHARE * bias_a) for drain in drains),
        "cascode_vds_max_v": max(column["cascode_p"].max(), column["cascode_n"].max()),
        "sink_vds_min_mv": 1e3 * min(column[f"sink_{side}"].min() for side in SINKS),
    }


def main():
    corner = harness.Corner()
    seed, record = lte.find_record(lte.TRANSIENT_CREST_DB, lte.TRANSIENT_SEEDS, lte.TRANSIENT_SUBCARRIERS)
    crest = lte.crest_db(record)
    bins, phases = lte.tone_phases(seed, lte.TRANSIENT_SUBCARRIERS)
    amplitude = qmod.SOURCE_PEAK_DIFF / np.sqrt(len(bins))
    record = lte.scaled(record, qmod.SOURCE_PEAK_DIFF)
    sample_rate = lte.TRANSIENT_SPACING * len(record)

    # Block runs first, then the transient, so that a corner holds one ngspice at a time
    path = pathgain.measure(corner)
    tables = harness.measure_blocks(corner)
    blocks = model_blocks(tables, path)
    model = lte.through_model(record, blocks, sample_rate)

    text = harness.deck(corner, "Recqmod LTE-like multitone on transistors",
                        transient_body(bins, phases, amplitude), transient_control())
    started = time.monotonic()
    values = harness.Run(corner, "lte_transient", text, TRANSIENT_TIMEOUT).finish(["bias_p_ma", "bias_n_ma"])
    elapsed = time.monotonic() - started
    bias = 1e-3 * min(values["bias_p_ma"], values["bias_n_ma"])
    if bias <= 0:
        raise harness.BenchError(f"pair bias {bias} A in the operating point")
    measured = transient_figures(corner.folder, bias)

    print(f"aclr_dbc = {measured['aclr_dbc']:.4f}")
    print(f"model_aclr_dbc = {model['aclr_dbc']:.4f}")
    print(f"channel_dbm = {measured['channel_dbm']:.4f}")
    print(f"rf_peak_mv = {measured['rf_peak_mv']:.4f}")
    print(f"rf_rms_mv = {measured['rf_rms_mv']:.4f}")
    print(f"model_rf_peak_mv = {1e3 * model['rf_peak_v']:.4f}")
    print(f"gate_peak_mv = {measured['gate_peak_mv']:.4f}")
    print(f"gm_peak_ma = {measured['gm_peak_ma']:.4f}")
    print(f"model_gm_peak_ma = {1e3 * model['gm_peak_a']:.4f}")
    print(f"gm_least_ma = {measured['gm_least_ma']:.4f}")
    print(f"gm_bias_ma = {1e3 * bias:.4f}")
    print(f"cutoff_pct = {measured['cutoff_pct']:.4f}")
    print(f"cascode_vds_max_v = {measured['cascode_vds_max_v']:.4f}")
    print(f"model_cascode_vds_max_v = {model['cascode_vds_max_v']:.4f}")
    print(f"sink_vds_min_mv = {measured['sink_vds_min_mv']:.4f}")
    print(f"model_sink_vds_min_mv = {1e3 * model['sink_vds_min_v']:.4f}")
    print(f"sink_vdsat_mv = {tables['values']['sink_vdsat_mv']:.4f}")
    print(f"crest_db = {crest:.4f}")
    print(f"tones = {lte.tone_count(record)}")
    print(f"record_seed = {seed}")
    print(f"source_rms_mv = {1e3 * qmod.SOURCE_PEAK_DIFF / np.sqrt(2):.4f}")
    print(f"filter_corner_mhz = {blocks['corner_hz'] / 1e6:.4f}")
    print(f"tank_dc_v = {blocks['tank_dc']:.4f}")
    print(f"transient_s = {elapsed:.1f}")


if __name__ == "__main__":
    main()
