# Detector reading in the chain

The chain deck used to load VDET with 10 pF. With the detector's 16 kohm load and 20 kohm
smoothing that charged from 0 V with a time constant near 0.4 us, and the muted reading (80 to
100 ns) was taken while VDET was still rising: with the baseband muted throughout, the chain at
ss_hot still printed a detector step of 312.8 mV.

## What the chain does now

- VDET is read by a 10 Mohm DC meter (`Rmeter` in benches/chain.sp). A pad's capacitance would
  only lengthen the wait for a settled reading, not change it, so it is left out. The detector's
  own time constant is then 36 ns at ff_hot, 45 ns at tt and 58 ns at ss_hot (power_det alone,
  meter load, from the VDET step after power-up).
- The baseband tone starts at 400 ns (`ton`) instead of 100 ns, so that VDET has settled with the
  baseband muted before the muted reading over 360 to 400 ns. The FFT window moves with it, 200 ns
  after the tone starts (600 to 782.857 ns), and the full-scale reading is the last 80 ns of the
  run, from 300 ns after the tone starts. The run is 782.86 ns long instead of 482.86 ns.
- benches/chain_post.py prints `det_muted_v`, `det_full_v`, `det_step_mv`, and how far VDET moves
  within each reading window, `det_muted_drift_mv` and `det_full_drift_mv`: the mean over the
  window's last 10 ns against the mean over its first 10 ns (seven LO periods each, so that the
  LO ripple averages out; model/settle.py `reading_drift_mv`).
- The project's rows `detector_muted_settled` and `detector_full_settled` hold each drift to at
  most 2 mV at every corner, a twenty-fifth of the 50 mV of the `detector_step` row.
- `mute=1` holds the baseband at VCMBB throughout (`.param bbscale={1-mute}` scales the four
  baseband sources), so that a muted run gives the detector step of a circuit with no tone.

## Runs

On the schematic with the drawn cells extracted, `signoff sim` on this branch:

| Run | det_muted_v | det_full_v | det_step_mv | det_muted_drift_mv | det_full_drift_mv |
|---|---|---|---|---|---|
| chain, tt | 0.6356 | 0.8879 | 252.3 | 0.24 | 0.033 |
| chain, ss_hot | 0.7154 | 0.8704 | 154.9 | 1.24 | 0.69 |
| chain, ff_hot | 0.5929 | 0.7701 | 177.1 | 0.04 | 0.20 |
| chain, tt, mute=1 | 0.6356 | 0.6360 | 0.37 | 0.24 | 0.0002 |
| chain, ss_hot, mute=1 | 0.7154 | 0.7179 | 2.44 | 1.24 | 0.006 |

With the baseband muted throughout, det_step_mv reads 0.37 mV at tt and 2.44 mV at ss_hot, under
50 mV, so the `detector_step` row now fails a circuit with no tone, as it should. The two muted
runs fail the rows that need a tone (function, wanted power, image rejection, counter-IM3, window
settling, detector step); they are a check of the reading, not a sign-off run.

Commands:

    signoff sim signoff/recqmod.toml chain --corner tt
    signoff sim signoff/recqmod.toml chain --corner ss_hot
    signoff sim signoff/recqmod.toml chain --corner tt --at mute=1
    signoff sim signoff/recqmod.toml chain --corner ss_hot --at mute=1

The detector step with a settled muted reading is smaller than the figures recorded before
(419 mV at tt and 379 mV at ss_hot), because those took the muted level while VDET was still
rising from 0 V. It keeps 105 mV of margin over the 50 mV row at ss_hot.

## Cost

The chain runs 62% longer (782.86 ns against 482.86 ns at the same 5 ps step). The muted level
at ss_hot is 17 mV short of its final value at 260 ns and 8.6 mV short at 300 ns, so a muted
reading just before a tone at 300 ns (a run of 682.86 ns) would drift by 6.8 mV within its
window, and one at 100 ns is tens of mV short.

## For the tester

VDET settles with the detector's time constant and the pad's: with a 1 pF pad it is near 80 ns
at tt and 100 ns at ss_hot. A reading within 1 mV needs about 1 us after the supply comes up or
the baseband changes.
