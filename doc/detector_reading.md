# Detector reading in the chain

The chain used to load VDET with 10 pF, which the detector's 16 kohm load and 20 kohm smoothing
charged from 0 V with a time constant near 0.4 us. The muted reading (80 to 100 ns) was taken
while VDET was still rising, so with the baseband muted throughout the chain at ss_hot still
printed a detector step of 312.8 mV. The row passed on the charging curve, not on the tone.

## Reading

- VDET is read by a 10 Mohm DC meter (`Rmeter` in benches/chain.sp). A pad's capacitance only
  lengthens the wait for a settled reading, so the chain leaves it out.
- The detector's two smoothing capacitors are 0.33 pF (they were 1 pF), so that VDET settles in
  tens of nanoseconds after power-up or a change of baseband. With 1 pF the detector alone had a
  time constant of 36 ns at ff_hot to 58 ns at ss_hot, and a settled muted reading needed the tone
  at 400 ns and a chain 62% longer.
- The baseband tone starts at 250 ns (`ton`). The muted reading is the mean over the 40 ns before
  it, and the full reading the mean over the last 80 ns of the run. The FFT window starts 150 ns
  after the tone, and the run is 582.86 ns long (482.86 ns before).
- benches/chain_post.py prints `det_muted_v`, `det_full_v`, `det_step_mv`, and how far VDET moves
  within each reading, `det_muted_drift_mv` and `det_full_drift_mv`: the mean over the reading's
  last 10 ns against the mean over its first 10 ns, seven LO periods each, so that the ripple
  averages out (model/settle.py `reading_drift_mv`).
- The project's rows `detector_muted_settled` and `detector_full_settled` hold each drift to at
  most 2 mV at every corner, a twenty-fifth of the 50 mV of the `detector_step` row.
- `mute=1` holds the baseband at VCMBB throughout (`.param bbscale={1-mute}` scales the four
  baseband sources), so a muted run gives the detector step of a circuit with no tone.

## Muted runs

With the baseband muted throughout, the chain must read a step far under 50 mV. Runs on the
committed circuits (extracted follower_quad and mixer_switches, the other cells as schematics).
The run at tt passed signoff's 30-minute limit on a loaded machine the first time and was run
again alone (`--corner tt --at mute=1`):

    signoff sim signoff/recqmod.toml chain --corner tt,ss_hot --at mute=1 -j 2

| Run | det_muted_v | det_full_v | det_step_mv | det_muted_drift_mv |
|---|---|---|---|---|
| chain, tt, mute=1 | 0.6369 | 0.6369 | 0.02 | 0.05 |
| chain, ss_hot, mute=1 | 0.7185 | 0.7187 | 0.16 | 0.12 |

The muted runs fail the rows that need a tone (function, wanted power, image rejection,
counter-IM3, window settling, detector step), as they should; they check the reading and are
not a sign-off run. The detector step with the tone, its settled readings and their drifts at
every corner are in the README's results table.

The step with a settled muted reading is smaller than the figures recorded before the change
(419 mV at tt and 379 mV at ss_hot), because those took the muted level while VDET was still
rising from 0 V.

## For the tester

The chain does not model a pad or probe. Their capacitance adds to the 0.33 pF of smoothing at
VDET behind 20 kohm, so a tester must wait longer for the same settling; that wait was not
simulated.
