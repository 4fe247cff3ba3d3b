"""Wanted power and counter-IM3 from the model against the chain on transistors, at one corner.

Block runs give the model its parameters: the filter and follower gain at the tone (op and ac),
each path's window fundamental at the RF node (pathgain) and the RF-node to RFOUT gain with LO0
held (ac). For counter-IM3 the transconductor's g1, g3 and even-order current come from DC
sweeps, the drain common-mode impedance from an ac run and the transconductance's slope against
the drain level from two more sweeps. Each path's HD3 and LO third-harmonic image come from its
RF-node tones at three DC levels of each sign, so they hold the followers driving the switched
node. The chain deck, without its muted detector reading, gives the transistor figures, and runs
as its own ngspice process beside the block runs.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from model import lte, qmod, spectrum  # noqa: E402

import harness  # noqa: E402
import pathgain  # noqa: E402

CHAIN_TIMEOUT = 3600
FEED_SETTLE = 80e-9
CURVE_LEVELS = (0.06, 0.12, 0.18)
CURVE_SPAN = 0.2

# TRANSISTOR REFERENCE
# The chain deck at the chain's step control, with the tone started with the clock, since the
# model reads no detector. Its window starts at 300 ns, where the start-up has died away: at
# ss_hot and ss_cold the wanted tone is within 0.002 dB and counter-IM3 within 0.3 dB of the
# chain bench's, and the LO bin under -75 dBc. A window 150 ns after the tone, as the chain's is
# after its muted reading, is not settled (the LO bin reads -50.8 dBc at ss_hot and counter-IM3
# 3.8 dB off), nor is a run from the operating point, whose LO start upsets the bias.
REFERENCE_TONE_START = "10n"
REFERENCE_WINDOW_START = "300n"


reference_setting = harness.reference_setting


def step_control(reference):
    """Options ahead of the block transients and their step cap: the chain's step control, or the
    4 ps cap that the reference setting keeps."""
    if reference:
        return [], "4p"
    return ["option klu", "option trtol=20"], "20p"


def rf_gain(corner):
    wanted = qmod.F_LO + qmod.F_BB
    control = "\n".join([
        "op",
        f"ac lin 1 {wanted} {wanted}",
        "let gain_rf = mag(v(rfout)) / mag(v(xdut.rfp) - v(xdut.rfn))",
        'echo "gain_rf = $&gain_rf"',
    ])
    text = harness.deck(corner, "Recqmod RF gain with LO0 held", harness.held_body(), control)
    return harness.run_ngspice(corner, "rfgain", text, ["gain_rf"])["gain_rf"]


def chain_deck(corner, reference=False):
    """The chain deck as it stands, on the corner's header and netlist.

    Only its title and its include of the top level are replaced, so that lines added to the
    deck (saves, measures, parameters) run as written. The reference setting runs the chain as it
    is at its own reference setting; otherwise the tone starts with the clock and the run ends one
    baseband period after REFERENCE_WINDOW_START, without the muted reading.
    """
    lines = (harness.ROOT / "benches" / "chain.sp").read_text().splitlines()
    include = ".include spice/recqmod.spice"
    if include not in (line.strip() for line in lines):
        raise harness.BenchError(f"benches/chain.sp has no line '{include}'")
    body = [line for line in lines[1:] if line.strip() != include]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise harness.BenchError("benches/chain.sp does not end with .end")
    schedule = (".param reference=1" if reference
                else f".param ton={REFERENCE_TONE_START} twin={REFERENCE_WINDOW_START}")
    return "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}",
                      f".include {harness.ROOT / 'spice' / 'recqmod.spice'}", *body[:-1], schedule, ".end", ""])


def chain_figures(folder):
    """Tones over the last baseband period of the chain's RFOUT record."""
    data = spectrum.read_wrdata(folder / "rfout.txt")
    start = data[-1, 0] - 1 / qmod.F_BB
    return spectrum.chain_figures(spectrum.tone_amplitudes(data[:, 0], data[:, 1], start))


def path_curve_control(reference=False):
    """One short transient for each sign of each DC level on each path, from the operating point."""
    options, cap = step_control(reference)
    stop = pathgain.WINDOW_START + pathgain.WINDOW_PERIODS / qmod.F_LO + 0.2e-9
    lines = ["option noinit", *options, "op", "let lo0_v = v(xdut.lo0)", 'echo "lo0_v = $&lo0_v"',
             *[f"alter vac{side} ac = 0" for side in ("ip", "in", "qp", "qn")]]
    for path, other in (("ip", "in"), ("qp", "qn")):
        for index, level in enumerate(curve_levels()):
            lines += [f"alter vac{path} dc = {level / 2}", f"alter vac{other} dc = {-level / 2}",
                      f"tran {cap} {stop} 0 {cap}", f"wrdata curve_{path}{index}.txt v(xdut.rfp) v(xdut.rfn)"]
        lines += [f"alter vac{path} dc = 0", f"alter vac{other} dc = 0"]

    # The gates' common mode recovers from the LO start with a time constant near 10 ns, and
    # the RF node carries a decaying f_LO until it has, so the feed is read after 80 ns.
    lines += [f"tran {cap} {FEED_SETTLE + stop - pathgain.WINDOW_START} 0 {cap}",
              "wrdata feed.txt v(xdut.rfp) v(xdut.rfn)"]
    return "\n".join(lines)


def curve_levels():
    return [sign * level for level in CURVE_LEVELS for sign in (1, -1)]


def path_curves(folder, amplitude):
    """Each path's HD3 and LO third-harmonic image, from its RF-node tones against a DC on the path.

    The baseband is slow against the LO, so the fundamental at each DC level, with the followers
    driving the switched RF node, is the path's own curve. Its odd part gives the complex c1 and
    c3, and the HD3 is c3 over c1 at the tone's amplitude. The odd part of the third harmonic
    against the fundamental's c1 gives the image ratio. The counter tone holds both paths'
    products equally, so each figure is the mean of the two paths' ratios.
    """
    hd3 = []
    image = []
    for path in ("ip", "qp"):
        tones = []
        thirds = []
        for index in range(2 * len(CURVE_LEVELS)):
            data = spectrum.read_wrdata(folder / f"curve_{path}{index}.txt", columns=3)
            rf = data[:, 1] - data[:, 2]
            tones.append(pathgain.fundamental(data[:, 0], rf, pathgain.WINDOW_START))
            thirds.append(pathgain.fundamental(data[:, 0], rf, pathgain.WINDOW_START,
                                               periods=3 * pathgain.WINDOW_PERIODS, frequency=3 * qmod.F_LO))
        c1, c3 = odd_fit(tones)
        third, _ = odd_fit(thirds)
        hd3.append(qmod.third_harmonic_ratio(c1, c3, amplitude))
        image.append(qmod.third_image_ratio(c1, third))
    return {"hd3": complex(np.mean(hd3)), "hd3_paths": hd3, "third_ratio": complex(np.mean(image)),
            "third_ratio_paths": image}


def odd_fit(tones):
    """Complex c1 and c3 of the odd part of tones taken at +level and -level of each CURVE_LEVELS."""
    levels = np.array(CURVE_LEVELS)
    odd = (np.array(tones[0::2]) - np.array(tones[1::2])) / 2
    axis = np.concatenate([levels, -levels])
    real = qmod.odd_coefficients(axis, np.concatenate([odd.real, -odd.real]), CURVE_SPAN, order=3)
    imag = qmod.odd_coefficients(axis, np.concatenate([odd.imag, -odd.imag]), CURVE_SPAN, order=3)
    return complex(real[0], imag[0]), complex(real[1], imag[1])


def remix_tables(tables, ratio, span):
    """The drain level and g1, referred to the RF node, at each shifted cascode gate level."""
    levels = []
    slopes = []
    for name in ("gm_high", "gm_low"):
        table = tables[name]
        rf = table[:, 0] / ratio
        slopes.append(qmod.odd_coefficients(rf, table[:, 1] - table[:, 2], span)[0])
        levels.append(float(np.interp(0.0, rf, (table[:, 3] + table[:, 4]) / 2)))
    return qmod.remix_slope(slopes[0], slopes[1], levels[0], levels[1])


def counter_im3(tables, rf_amplitude, follower_amplitude, paths=None):
    """Counter-IM3 from the transconductor's sweeps with the common-mode remix, and the paths' HD3.

    The transconductor's coefficients are referred to the differential RF-node voltage through the
    gate ratio at the tone. The follower's differential transfer is the per-side curve taken at
    +v/2 and -v/2. The static figure is the transconductor's g3 with the follower's HD3 from its
    DC sweep, on ideal quarter pulses. The full figure adds the common-mode remix, and takes the
    paths' HD3 and LO third-harmonic image from the switched RF node (paths, from path_curves) where
    they are given. The bound adds the two terms in amplitude, at their worst phase.
    """
    ratio = abs(tables["gate"])
    rf = tables["gm_vd"] / ratio
    span = 2 * rf_amplitude
    g1, g3 = qmod.odd_coefficients(rf, tables["gm_ip"] - tables["gm_in"], span)
    _, g2 = qmod.even_coefficients(rf, (tables["gm_ip"] + tables["gm_in"]) / 2, span)
    remix = remix_tables(tables, ratio, span)
    g3_remix = qmod.remix_g3(g2, remix, *tables["cm_impedance"])

    side = tables["follower_in"]
    if not np.allclose(side, -side[::-1], atol=1e-9):
        raise harness.BenchError("follower sweep is not symmetric about zero")
    differential = tables["follower_out"] - tables["follower_out"][::-1]
    c1, c3 = qmod.odd_coefficients(2 * side, differential, 2 * follower_amplitude)
    hd3 = qmod.third_harmonic_ratio(c1, c3, follower_amplitude)
    static = qmod.counter_im3_dbc(g1, g3, rf_amplitude, follower_hd3=hd3)

    path = hd3 if paths is None else paths["hd3"]
    third = 1 / 3 if paths is None else paths["third_ratio"]
    transconductor_ratio = qmod.transconductor_counter_ratio(g1, g3 + g3_remix, rf_amplitude, third)
    transconductor = qmod.counter_im3_dbc(g1, g3 + g3_remix, rf_amplitude, third_ratio=third)
    full = qmod.counter_im3_dbc(g1, g3 + g3_remix, rf_amplitude, follower_hd3=path, third_ratio=third)
    bound = 20 * np.log10(abs(transconductor_ratio) + abs(path))
    return {"g1": g1, "g3": g3, "g2": g2, "remix": remix, "g3_remix": g3_remix, "hd3": hd3,
            "static_dbc": static, "transconductor_dbc": transconductor, "cim3_dbc": full,
            "bound_dbc": bound, "transconductor_ratio": transconductor_ratio, "path_hd3": path,
            "third_ratio": third}


def lo_feed(folder):
    """RF-node f_LO with no baseband, after the gates have settled from the LO start.

    It holds the follower offsets and the switches' LO feedthrough.
    """
    data = spectrum.read_wrdata(folder / "feed.txt", columns=3)
    return abs(pathgain.fundamental(data[:, 0], data[:, 1] - data[:, 2], FEED_SETTLE))


def model_figures(corner, reference=False):
    blocks = pathgain.measure(corner)
    gain_rf = rf_gain(corner)
    tables = harness.measure_blocks(corner, harness.FULL_SWEEPS if reference else harness.FIT_SWEEPS)
    text = harness.deck(corner, "Recqmod path curves", pathgain.body(corner), path_curve_control(reference))
    harness.run_ngspice(corner, "pathcurve", text, ["lo0_v"])
    return read_model(corner.folder, blocks, gain_rf, tables)


def read_model(folder, blocks, gain_rf, tables):
    """The model's figures from the block runs' results and the path curves and feed in folder."""
    values = blocks["values"]
    baseband_gain = (values["gain_i_mag"] + values["gain_q_mag"]) / 2
    follower = qmod.SOURCE_PEAK_DIFF * baseband_gain
    rf_node = follower * (blocks["k_i"] + blocks["k_q"]) / 2
    paths = path_curves(folder, follower)
    cim3 = counter_im3(tables, rf_node, follower, paths)
    curve = lte.tone_counter_im3_dbc(rf_node, abs(tables["gate"]), tables["gm_vd"], tables["gm_ip"],
                                     tables["gm_in"])
    feed = lo_feed(folder)
    if feed == 0:
        raise harness.BenchError("no f_LO at the RF node in the path gain runs")
    return {
        "wanted_dbm": qmod.power_dbm(rf_node * gain_rf),
        "baseband_gain": baseband_gain, "k_i": blocks["k_i"], "k_q": blocks["k_q"], "gain_rf": gain_rf,
        "rf_node": rf_node, "cim3": cim3, "curve_cim3_dbc": curve, "paths": paths,
        "lo_leak_dbc": 20 * np.log10(feed / rf_node),
        "offset_mv": 1000 * np.hypot(values["offset_i_v"], values["offset_q_v"]),
        "cm_impedance": tables["cm_impedance"],
    }


def phase_deg(value):
    return float(np.degrees(np.angle(value)))


def report(model, chain):
    """The printed figures, one 'name = value' a line."""
    cim3 = model["cim3"]
    beat, double = model["cm_impedance"][1:]
    figures = [
        ("wanted_error_db", abs(model["wanted_dbm"] - chain["wanted_dbm"]), 4),
        ("model_wanted_dbm", model["wanted_dbm"], 4),
        ("chain_wanted_dbm", chain["wanted_dbm"], 4),
        ("baseband_rolloff", model["baseband_gain"], 5),
        ("source_to_rf_node_i", model["k_i"], 5),
        ("source_to_rf_node_q", model["k_q"], 5),
        ("rf_gain", model["gain_rf"], 4),
        ("cim3_error_db", abs(cim3["cim3_dbc"] - chain["cim3_dbc"]), 4),
        ("model_cim3_dbc", cim3["cim3_dbc"], 4),
        ("chain_cim3_dbc", chain["cim3_dbc"], 4),
        ("model_cim3_bound_dbc", cim3["bound_dbc"], 4),
        ("model_cim3_static_dbc", cim3["static_dbc"], 4),
        ("model_cim3_curve_dbc", model["curve_cim3_dbc"], 4),
        ("model_cim3_transconductor_dbc", cim3["transconductor_dbc"], 4),
        ("path_hd3_dbc", 20 * np.log10(abs(cim3["path_hd3"])), 4),
        ("cim3_term_phase_deg", phase_deg(cim3["path_hd3"] / cim3["transconductor_ratio"]), 2),
        ("lo_third_ratio", abs(cim3["third_ratio"]), 4),
        ("lo_third_phase_deg", phase_deg(cim3["third_ratio"]), 2),
        ("model_lo_leak_dbc", model["lo_leak_dbc"], 4),
        ("gm_g1_ms", 1e3 * cim3["g1"], 4),
        ("gm_g3_ms_v2", 1e3 * cim3["g3"], 4),
        ("gm_g2_ms_v", 1e3 * cim3["g2"], 4),
        ("gm_remix_ms_v", 1e3 * cim3["remix"], 4),
        ("gm_g3_remix_ms_v2", 1e3 * abs(cim3["g3_remix"]), 4),
        ("drain_cm_beat_ohm", abs(beat), 4),
        ("drain_cm_double_ohm", abs(double), 4),
        ("follower_hd3_dbc", 20 * np.log10(abs(cim3["hd3"])), 4),
        ("rf_node_mv", 1e3 * model["rf_node"], 4),
        ("lo_offset_mv", model["offset_mv"], 4),
    ]
    return "\n".join(f"{name} = {value:.{digits}f}" for name, value, digits in figures)


def main():
    corner = harness.Corner()
    reference = reference_setting()
    chain_folder = corner.folder / "chain"
    chain_run = harness.Run(corner, "chain", chain_deck(corner, reference), CHAIN_TIMEOUT, chain_folder)
    try:
        model = model_figures(corner, reference)
    except BaseException:
        chain_run.stop()
        raise
    chain_run.finish(["power_mw"])
    print(report(model, chain_figures(chain_folder)))


if __name__ == "__main__":
    main()
