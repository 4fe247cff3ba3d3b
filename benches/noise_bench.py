"""Output noise 31 MHz either side of f_LO, from two .noise runs combined by the model.

ngspice has no periodic noise analysis, so this is an estimate. The baseband run gives the
source and filter resistor noise at 31 MHz at the follower outputs, which the LO fundamental
carries to f_LO +/- 31 MHz. The held run (LO0 on through the test controls) gives the white
noise of the followers, switches, transconductor, tank, balun and detector at RFOUT; one
switch pair is always on, so the held level stands for the folded noise of the clocked circuit
while the follower-side density is white. The fold cross-check sums that density at the I follower
outputs over the odd LO harmonics instead (model/fold.py) and prints the follower line it gives.
The wanted sideband at RFOUT is the model's, from the same runs as the model bench uses.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import qmod  # noqa: E402

import harness  # noqa: E402
import pathgain  # noqa: E402
from noise_estimate import (FOLD_HARMONICS, GROUPS, check_frequencies, device_totals,  # noqa: E402,F401
                            estimate, fold_bands, fold_control, follower_density, group_densities)

LOWER = qmod.F_LO - qmod.NOISE_OFFSET
UPPER = qmod.F_LO + qmod.NOISE_OFFSET
WANTED = qmod.F_LO + qmod.F_BB
def held_body():
    return "\n".join([
        harness.supply(),
        harness.controls(test=1, step=0, rstb=0, loen=1),
        harness.clock(None),
        harness.baseband(ac=True),
        harness.loads(),
        harness.top_instance(),
    ])


def held_control():
    return "\n".join([
        "op",
        "let lo0_v = v(xdut.lo0)", "let lo90_v = v(xdut.lo90)",
        'echo "lo0_v = $&lo0_v"', 'echo "lo90_v = $&lo90_v"',
        f"ac lin 1 {qmod.F_BB} {qmod.F_BB}",
        "let gain_bb = mag(v(xdut.oip) - v(xdut.oin))",
        'echo "gain_bb = $&gain_bb"',
        f"ac lin 1 {WANTED} {WANTED}",
        "let gain_rf = mag(v(rfout)) / mag(v(xdut.rfp) - v(xdut.rfn))",
        'echo "gain_rf = $&gain_rf"',
        "set filetype=ascii",
        f"noise v(xdut.oip, xdut.oin) vacip lin 1 {qmod.NOISE_OFFSET} {qmod.NOISE_OFFSET} 1",
        f"noise v(rfout) vacip lin 2 {LOWER} {UPPER} 1",
        "setplot noise2",
        "write noise_baseband.raw all",
        "setplot noise3",
        "write noise_held.raw all",
        *fold_control(),
    ])


def main():
    corner = harness.Corner()
    text = harness.deck(corner, "Recqmod noise, baseband and held phase", held_body(), held_control())
    values = harness.run_ngspice(corner, "noise", text, ["lo0_v", "lo90_v", "gain_bb", "gain_rf"])
    if values["lo0_v"] < 0.9 * corner.vdd or values["lo90_v"] > 0.05:
        raise harness.BenchError(f"LO0 is not held alone: {values}")
    windows = pathgain.measure(corner)
    for name, value in estimate(corner.folder, values, windows):
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
