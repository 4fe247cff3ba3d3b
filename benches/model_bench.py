"""Wanted power from the model against the chain on transistors, at one corner.

Block runs give the model its parameters: the filter and follower gain at the tone (op and ac),
each path's window fundamental at the RF node (pathgain) and the RF-node to RFOUT gain with LO0
held (ac). The chain deck itself gives the transistor figure.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import qmod, spectrum  # noqa: E402

import chain_post  # noqa: E402
import harness  # noqa: E402
import noise_bench  # noqa: E402
import pathgain  # noqa: E402



def rf_gain(corner):
    control = "\n".join([
        "op",
        f"ac lin 1 {noise_bench.WANTED} {noise_bench.WANTED}",
        "let gain_rf = mag(v(rfout)) / mag(v(xdut.rfp) - v(xdut.rfn))",
        'echo "gain_rf = $&gain_rf"',
    ])
    text = harness.deck(corner, "Recqmod RF gain with LO0 held", noise_bench.held_body(), control)
    return harness.run_ngspice(corner, "rfgain", text, ["gain_rf"])["gain_rf"]


def chain_wanted_dbm(corner):
    """The chain deck itself, run on the corner's header and netlist."""
    lines = (harness.ROOT / "benches" / "chain.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include spice/recqmod.spice", "")
    text = "\n".join([lines[0], f".include {corner.header}", f".include {corner.netlist}",
                      f".include {harness.ROOT / 'spice' / 'recqmod.spice'}", body, ""])
    harness.run_ngspice(corner, "chain", text, ["power_mw"])
    data = spectrum.read_wrdata(corner.folder / "rfout.txt")
    tones = spectrum.tone_amplitudes(data[:, 0], data[:, 1], chain_post.WINDOW_START)
    return spectrum.chain_figures(tones)["wanted_dbm"]


def main():
    corner = harness.Corner()
    blocks = pathgain.measure(corner)
    values = blocks["values"]
    gain_rf = rf_gain(corner)

    baseband_gain = (values["gain_i_mag"] + values["gain_q_mag"]) / 2
    rf_node = qmod.SOURCE_PEAK_DIFF * baseband_gain * (blocks["k_i"] + blocks["k_q"]) / 2
    model_dbm = qmod.power_dbm(rf_node * gain_rf)
    chain_dbm = chain_wanted_dbm(corner)

    print(f"wanted_error_db = {abs(model_dbm - chain_dbm):.4f}")
    print(f"model_wanted_dbm = {model_dbm:.4f}")
    print(f"chain_wanted_dbm = {chain_dbm:.4f}")
    print(f"baseband_rolloff = {baseband_gain:.5f}")
    print(f"source_to_rf_node_i = {blocks['k_i']:.5f}")
    print(f"source_to_rf_node_q = {blocks['k_q']:.5f}")
    print(f"rf_gain = {gain_rf:.4f}")


if __name__ == "__main__":
    main()
