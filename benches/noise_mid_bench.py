"""Mid-band output noise 80 MHz either side of f_LO, by the low band's estimate (noise_bench.py).

The offset is the distance to the band's nearest receive band (bands 2 and 25). The baseband run
gives the source and filter resistor noise at 80 MHz at the follower outputs. The held run gives
the rest at RFOUTM with the LOM0 switch pair on, which a bench source holds, because the mid LO
has no test mode. That source takes the place of the LOM0 driver's output, so the driver's own
noise on the switch gates is not counted. The wanted sideband is the model's, from the mid-band
path gains and the RF-node to RFOUTM gain of the held run.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import qmod  # noqa: E402

import harness  # noqa: E402
import noise_estimate  # noqa: E402
import pathgain  # noqa: E402

OFFSET = 80e6
F_LO_BAND = qmod.F_LO_MID
LOWER = F_LO_BAND - OFFSET
UPPER = F_LO_BAND + OFFSET
WANTED = F_LO_BAND + qmod.F_BB
PHASES = harness.MID_PHASES

# Contributor groups by instance path, first match wins. The low band's cells sit idle beside
# the mid path and are booked apart. RFOUTM's load must come before RFOUT's, whose name it extends.
GROUPS = (
    ("sources", ("onoise_rip", "onoise_rin", "onoise_rqp", "onoise_rqn")),
    ("filter", (".xfilter_",)),
    ("followers", (".xfollow.", ".xdut.xdip.", ".xdut.xdin.", ".xdut.xdqp.", ".xdut.xdqn.")),
    ("switches", (".xmixm.",)),
    ("transconductor", (".xgmm.",)),
    ("tank", (".xtankm.",)),
    ("balun", (".xbalunm.", "onoise_rloadm")),
    ("detector", (".xdetm.",)),
    ("bias", (".xbias.", ".xband.")),
    ("lo", (".xlom.",)),
    ("low_band", (".xmix.", ".xgm.", ".xtank.", ".xbalun.", "onoise_rload", ".xdet.", ".xdiv.", ".xgate.")),
    ("atb", (".xatb.", "onoise_ratb")),
)


def bands():
    return noise_estimate.fold_bands(OFFSET, F_LO_BAND)


def held_control():
    return "\n".join([
        "op",
        *[f"let {phase}_v = v(xdut.{phase})" for phase in PHASES],
        "let hold_ma = -1e3 * i(vhold)",
        *[f'echo "{name} = $&{name}"' for name in (*[f"{phase}_v" for phase in PHASES], "hold_ma")],
        f"ac lin 1 {qmod.F_BB} {qmod.F_BB}",
        "let gain_bb = mag(v(xdut.oip) - v(xdut.oin))",
        'echo "gain_bb = $&gain_bb"',
        f"ac lin 1 {WANTED} {WANTED}",
        "let gain_rf = mag(v(rfoutm)) / mag(v(xdut.rfmp) - v(xdut.rfmn))",
        'echo "gain_rf = $&gain_rf"',
        "set filetype=ascii",
        f"noise v(xdut.oip, xdut.oin) vacip lin 1 {OFFSET} {OFFSET} 1",
        f"noise v(rfoutm) vacip lin 2 {LOWER} {UPPER} 1",
        "setplot noise2",
        "write noise_baseband.raw all",
        "setplot noise3",
        "write noise_held.raw all",
        *noise_estimate.fold_control(OFFSET, F_LO_BAND),
    ])


VALUE_NAMES = [*[f"{phase}_v" for phase in PHASES], "hold_ma", "gain_bb", "gain_rf"]


def main():
    corner = harness.Corner()
    text = harness.deck(corner, "Recqmod mid-band noise, baseband and held phase", harness.held_mid_body(),
                        held_control())
    values = harness.run_ngspice(corner, "noise", text, VALUE_NAMES)
    harness.check_mid_hold(values, corner.vdd)
    windows = pathgain.measure(corner, band=pathgain.MID)
    for name, value in noise_estimate.estimate(corner.folder, values, windows, GROUPS, OFFSET, F_LO_BAND):
        print(f"{name} = {value:.4f}")
    print(f"noise_hold_ma = {values['hold_ma']:.4f}")


if __name__ == "__main__":
    main()
