"""Mid-band wanted power at RFOUTM from the model against a transistor reference, at one corner.

The model takes the filter and follower rolloff at the tone (op and ac), each path's RF-node
fundamental per volt of baseband DC (the mid-band path-gain runs) and the RF-node to RFOUTM gain
with LOM0 held (ac). The transistor reference is the whole circuit switching at 3.85 GHz with a DC
on the I path, read as the RFOUTM fundamental once the gate coupling, the cascode bias and the tank
have settled.

The tone is 352 LO periods long, so the RF path sees it as a slowly moving DC. The DC is the tone's
peak after the filter's rolloff, so the RF node carries the f_LO amplitude of the single sideband's
constant envelope, and the transconductor, tank and balun run at the tone's own level. The Q path
reaches RFOUTM through the same switches' RF node and the same transconductor, so its response
there is the I path's times their ratio at the RF node, and the wanted sideband is half of
|R_i - j R_q| times the tone.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

from model import qmod, spectrum  # noqa: E402

import harness  # noqa: E402
import pathgain  # noqa: E402

BAND = pathgain.MID
WANTED = qmod.F_LO_MID + qmod.F_BB

# TRANSISTOR REFERENCE
# After the LO start the wanted tone at RFOUTM still rises by 0.08 dB from 10 to 95 ns at tt, as
# the gate common mode, the cascode bias and the RF node recover, and from 60 ns on it moves by
# under 0.003 dB in 10 ns. A 10 ps cap reads it within 0.012 dB of a 4 ps cap from 60 ns on.
REFERENCE_WINDOW_START = 60e-9
REFERENCE_EARLIER = 20e-9
REFERENCE_CAP = "10p"
NAMES = [*[f"{phase}_v" for phase in harness.MID_PHASES], "hold_ma", "gain_rf", "gain_rf_lo"]


def rf_gains(corner):
    """RFOUTM over the differential RF node with LOM0 held, at the wanted tone and at f_LO."""
    control = "\n".join([
        "op",
        *[f"let {phase}_v = v(xdut.{phase})" for phase in harness.MID_PHASES],
        "let hold_ma = -1e3 * i(vhold)",
        *[f'echo "{name} = $&{name}"' for name in NAMES[:5]],
        f"ac lin 1 {WANTED} {WANTED}",
        "let gain_rf = mag(v(rfoutm)) / mag(v(xdut.rfmp) - v(xdut.rfmn))",
        'echo "gain_rf = $&gain_rf"',
        f"ac lin 1 {BAND.f_lo} {BAND.f_lo}",
        "let gain_rf_lo = mag(v(rfoutm)) / mag(v(xdut.rfmp) - v(xdut.rfmn))",
        'echo "gain_rf_lo = $&gain_rf_lo"',
    ])
    text = harness.deck(corner, "Recqmod mid-band RF gain with LOM0 held", harness.held_mid_body(), control)
    values = harness.run_ngspice(corner, "rfgain", text, NAMES)
    harness.check_mid_hold(values, corner.vdd)
    return values


def sideband_amplitudes(response_i, response_q):
    """Upper (wanted) and lower sideband per volt of tone, from each path's complex f_LO response.

    The source drives I with sin and Q with sin lagging 90 deg, so the upper sideband holds
    (R_i - j R_q) / 2j and the lower one (R_i + j R_q) / 2j.
    """
    return abs(response_i - 1j * response_q) / 2, abs(response_i + 1j * response_q) / 2


def reference_control(step_dc):
    """One transient with the tone's peak as a DC on the I path."""
    stop = REFERENCE_WINDOW_START + BAND.window_periods / BAND.f_lo + 0.2e-9
    return "\n".join([
        "option noinit", "option klu",
        *[f"alter vac{side} ac = 0" for side in ("ip", "in", "qp", "qn")],
        f"alter vacip dc = {step_dc / 2:.6g}", f"alter vacin dc = {-step_dc / 2:.6g}",
        f"tran {REFERENCE_CAP} {stop:.6g} 0 {REFERENCE_CAP}",
        "wrdata reference.txt v(rfoutm) v(xdut.rfmp) v(xdut.rfmn) v(xdut.lom0)",
    ])


def reference_tones(folder, start=REFERENCE_WINDOW_START):
    """RFOUTM and RF-node fundamentals of the reference run, referred to its LOM0."""
    data = spectrum.read_wrdata(folder / "reference.txt", columns=5)
    time = data[:, 0]
    lo = pathgain.lo_phasor(time, data[:, 4], start, BAND.window_periods, BAND.f_lo)
    output = pathgain.fundamental(time, data[:, 1], start, BAND.window_periods, BAND.f_lo) / lo
    node = pathgain.fundamental(time, data[:, 2] - data[:, 3], start, BAND.window_periods, BAND.f_lo) / lo
    return output, node


def reference_wanted(output, step_dc, responses):
    """Wanted sideband at RFOUTM per volt of tone, from the I path's output and the paths' ratio at
    the RF node."""
    ratio = responses["q"] / responses["i"]
    return sideband_amplitudes(output / step_dc, ratio * output / step_dc)[0]


def drift_db(folder, step_dc, responses):
    """How far the reference moves between its window and one REFERENCE_EARLIER before it."""
    late = reference_wanted(reference_tones(folder)[0], step_dc, responses)
    early = reference_wanted(reference_tones(folder, REFERENCE_WINDOW_START - REFERENCE_EARLIER)[0],
                             step_dc, responses)
    return abs(20 * np.log10(late / early))


def figures(blocks, gains, output, node, drift):
    """The printed figures: the model's wanted power against the reference's, and their parts."""
    values = blocks["values"]
    rolloff = (values["gain_i_mag"] + values["gain_q_mag"]) / 2
    tone = qmod.SOURCE_PEAK_DIFF * rolloff
    model = tone * (blocks["k_i"] + blocks["k_q"]) / 2 * gains["gain_rf"]
    wanted = reference_wanted(output, blocks["step_dc"], blocks["responses"])
    model_wanted_dbm = qmod.power_dbm(model)
    reference_wanted_dbm = qmod.power_dbm(tone * wanted)
    return [
        ("wanted_error_db", abs(model_wanted_dbm - reference_wanted_dbm)),
        ("model_wanted_dbm", model_wanted_dbm),
        ("reference_wanted_dbm", reference_wanted_dbm),
        ("baseband_rolloff", rolloff),
        ("source_to_rf_node_i", blocks["k_i"]),
        ("source_to_rf_node_q", blocks["k_q"]),
        ("reference_rf_node_i", abs(node) / blocks["step_dc"]),
        ("rf_gain", gains["gain_rf"]),
        ("rf_gain_lo", gains["gain_rf_lo"]),
        ("reference_rf_gain", abs(output / node)),
        ("reference_dc_mv", 1e3 * blocks["step_dc"]),
        ("reference_drift_db", drift),
        ("image_rejection_dbc", qmod.image_rejection_dbc(blocks["gain_ratio"], blocks["phase_error_deg"])),
        ("hold_ma", gains["hold_ma"]),
    ]


def main():
    corner = harness.Corner()
    blocks = pathgain.measure(corner, band=BAND)
    gains = rf_gains(corner)
    text = harness.deck(corner, "Recqmod mid-band wanted power reference", pathgain.body(corner, BAND),
                        reference_control(blocks["step_dc"]))
    harness.run_ngspice(corner, "reference", text, [])
    output, node = reference_tones(corner.folder)
    drift = drift_db(corner.folder, blocks["step_dc"], blocks["responses"])
    for name, value in figures(blocks, gains, output, node, drift):
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
