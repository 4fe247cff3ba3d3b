# Clock legs and image rejection

The divider clocks its master latch from CLKP and its slave from CLKN. A delay of CLKN against
CLKP's complement, the leg skew, therefore moves the Q edges while the I edges stay where CLKP puts
them. It acts like a duty error (doc/clock_duty.md): the four LO phases are no longer 90 deg apart
and equally wide, and the image rises with the skew. A positive skew means that CLKN switches late.

## Run

`make legs` runs the chain (whole circuit on transistors, extracted follower_quad and
mixer_switches, the other cells as schematics) at tt and ss_cold with CLKN delayed by -30 to 60 ps,
and doc/records.py writes every chain row against the skew and the corner, image rejection first:

    signoff sim signoff/recqmod.toml chain --corner tt,ss_cold --at skew=-30e-12,0,10e-12,20e-12,30e-12,60e-12 -j 4 --out build/legs
    python3 doc/records.py legs build/legs/spec/values.csv

The deck's `skew` parameter delays the pulse source of CLKN and leaves CLKP, the 40 ps edges and the
50% duty as they are. The negative value shows the other sign, where CLKN switches early.

## Record

doc/records.py printed the table below from the values.csv of one run of the signoff sim command
above (with -j 3) on the chain deck of commit 15757b7, at the step control that CI uses (20 ps cap,
trtol 20, KLU). The twelve runs took 4451 CPU-s, 6.2 CPU-minutes a run; a skewed clock puts its
edges off the 20 ps grid and costs about 30% more timepoints. Every figure is on the extracted
core.

| Row | Corner | -30 ps | 0 ps | 10 ps | 20 ps | 30 ps | 60 ps |
|---|---|---|---|---|---|---|---|
| image_rejection (dBc) | ss_cold | 31.04 | 61.56 | 40.09 | 34.05 | 31.62 | 26 |
| image_rejection (dBc) | tt | 36.04 | 68.08 | 46.58 | 47 | 36.42 | 33.01 |
| counter_im3 (dBc) | ss_cold | -53.69 | -53.87 | -53.41 | -52.4 | -53.63 | -53.12 |
| counter_im3 (dBc) | tt | -57.7 | -56.85 | -56.88 | -58.1 | -57.64 | -56.45 |
| detector_full_settled (mV) | ss_cold | 10.1 | 0.8395 | 2.89 | 6.226 | 8.424 | 16.38 |
| detector_full_settled (mV) | tt | 5.883 | 0.2156 | 1.741 | 1.587 | 5.534 | 8.324 |
| detector_muted_settled (mV) | ss_cold | 0.9885 | 0.9936 | 0.994 | 0.9929 | 0.9884 | 0.9668 |
| detector_muted_settled (mV) | tt | 0.0489 | 0.047 | 0.0467 | 0.0474 | 0.049 | 0.0517 |
| detector_step (mV) | ss_cold | 252.1 | 252.9 | 252.9 | 252.5 | 251.9 | 248.6 |
| detector_step (mV) | tt | 250.7 | 251.1 | 251.2 | 251.1 | 250.3 | 249.1 |
| function (dB) | ss_cold | 31.04 | 53.87 | 40.09 | 34.05 | 31.62 | 26 |
| function (dB) | tt | 36.04 | 56.85 | 46.58 | 47 | 36.42 | 33.01 |
| function_typical (dB) | ss_cold | 31.04 | 53.87 | 40.09 | 34.05 | 31.62 | 26 |
| function_typical (dB) | tt | 36.04 | 56.85 | 46.58 | 47 | 36.42 | 33.01 |
| lo_phase_gap_chain (deg) | ss_cold | 17.32 | 20.79 | 19.27 | 18.34 | 17.36 | 15.59 |
| lo_phase_gap_chain (deg) | tt | 5.354 | 7.252 | 6.348 | 5.494 | 5.349 | 3.756 |
| lo_startup (ns) | ss_cold | 0.8999 | 0.9204 | 0.9268 | 0.934 | 0.9415 | 0.959 |
| lo_startup (ns) | tt | 0.7525 | 0.7716 | 0.778 | 0.7845 | 0.7896 | 0.8089 |
| nbias_startup (ns) | ss_cold | 76.96 | 76.96 | 76.96 | 76.96 | 76.96 | 76.96 |
| nbias_startup (ns) | tt | 73.93 | 73.93 | 73.93 | 73.93 | 73.93 | 73.93 |
| supply_power (mW) | ss_cold | 32.55 | 32.54 | 32.53 | 32.53 | 32.55 | 32.62 |
| supply_power (mW) | tt | 39.17 | 39.13 | 39.12 | 39.13 | 39.17 | 39.43 |
| vcas_startup (ns) | ss_cold | 121.2 | 121.2 | 121.2 | 121.2 | 121.2 | 121.4 |
| vcas_startup (ns) | tt | 102 | 102 | 102 | 102 | 102 | 102 |
| vgm_startup (ns) | ss_cold | 120.7 | 120.5 | 120.5 | 120.7 | 120.7 | 120.7 |
| vgm_startup (ns) | tt | 96.43 | 96.43 | 96.43 | 96.43 | 96.43 | 96.61 |
| wanted_power (dBm) | ss_cold | -7.478 | -7.461 | -7.461 | -7.467 | -7.48 | -7.543 |
| wanted_power (dBm) | tt | -6.515 | -6.505 | -6.502 | -6.503 | -6.516 | -6.538 |
| window_settled (dB) | ss_cold | 0.0018 | 0.0017 | 0.0017 | 0.0017 | 0.0017 | 0.0016 |
| window_settled (dB) | tt | 0.0011 | 0.0011 | 0.0011 | 0.0011 | 0.0011 | 0.0011 |

Image rejection falls by about 6 dB for each doubling of the skew at ss_cold, from 40.1 dBc at
10 ps to 26.0 dBc at 60 ps, and the two signs agree within 0.6 dB at 30 ps (31.0 and 31.6 dBc).
At tt the figures follow the same slope from 30 ps on, but 20 ps reads 47.0 dBc, above the 46.6
dBc of 10 ps. The LO record of that run puts the Q pulse centres 1.64 deg late (read at 0.9 V),
which alone would give about 37 dBc. We ran both tt points again with the chain's reference step
control (`--at reference=1`, 5 ps cap, 16 CPU-minutes a run): 47.3 dBc at 10 ps and 41.2 dBc at
20 ps, which follows the 6 dB per doubling of the other points. The CI step control is therefore
5.8 dB high at tt and 20 ps and 0.8 dB low at 10 ps, so with an image near -40 dBc it does not
hold the 1 dB of the accuracy record, which was shown at the nominal clock only
(doc/step_accuracy.md). At ss_cold the 5 ps cap reads 39.8, 33.9 and 30.6 dBc at 10, 20 and
30 ps, 0.3, 0.1 and 1.0 dB under the table, and the statement below rests on those figures.

The other chain rows move little with the skew: wanted power by under
0.1 dB, counter-IM3 by up to 1.5 dB, the detector step by under 5 mV. The full detector reading
fails its 2 mV drift row at every skew of 30 ps either way (5.5 to 16.4 mV), because the image
beats with the wanted tone at 2 f_BB and VDET follows that beat.

## What the clock source must hold

The specification's 30 dBc allows an image of 0.0316 of the wanted sideband in amplitude. We add the
image amplitudes of the mismatch, the duty error and the leg skew as if they were in phase, because
a sample's mismatch can line up with the source's errors, whose signs are not known.

- **Mismatch.** The worst of 30 fixed-seed samples at ss_cold reads 40.4 dBc (sample 10, gain
  mismatch 1.89%, CI run of 6736654, mismatch bench on the extracted core), an image of 0.0096,
  which leaves 0.0220 for the clock. We apply it at tt as well, where no mismatch run is made.
- **Duty.** At the chain's reference step control (5 ps cap), a duty of 51% reads 34.9 dBc at
  ss_cold and 36.0 dBc at tt, images of 0.0180 and 0.0159 (49%: 35.7 and 36.3 dBc). CI's step
  control reads these points up to 1.3 dB high (doc/clock_duty.md), so the finer figures are used.
- **Legs.** At the 5 ps cap, ss_cold reads 39.8, 33.9 and 30.6 dBc at 10, 20 and 30 ps, an image
  of 0.00102 per ps at the steepest; tt reads 47.3 and 41.2 dBc at 10 and 20 ps (0.00044 per ps),
  and we take 0.00050 per ps there from the 30 ps points of the record.

| Duty of CLKP | Leg skew for 30 dBc at tt | Leg skew for 30 dBc at ss_cold |
|---|---|---|
| 50% | 44 ps | 21 ps |
| 49.5 to 50.5% | 28 ps | 12 ps |
| 49 to 51% | 12 ps | 3 ps |

The duty band of the datasheet (49 to 51%) spends most of the clock's share at ss_cold, so the
legs and the duty must be stated together. The datasheet keeps the band as the outer limit with
at most 3 ps of leg skew there, or at most 12 ps of leg skew with the duty within 49.5 to 50.5%.
These are sums of magnitudes, so they hold whatever the signs of the three errors. The runs at the
5 ps cap were `signoff sim signoff/recqmod.toml chain --corner C --at skew=... --at reference=1`
and the same with `--at duty=0.49,0.51`, on the chain deck of 15757b7, at 16 to 20 CPU-minutes a
run.

## Clock receiver

A receiver ahead of the divider that takes both latch clocks from one crossing of CLKP and CLKN
would remove the leg skew term, because a delay of one leg moves both edges of the differential
crossing alike. It would not remove the duty term, and its own offset would add one. We weighed it
and did not build one in this pass.

- **Current.** Today the off-chip source charges the clock pins, so that power lies outside the 40
  mW row. Each pin drives about 5.3 um2 of gate in lo_divider (the select stacks, the clock-absent
  gates and the release latch), about 44 fF. Driving both from a receiver costs 2 x 44 fF x 1.8 V x
  1.8 V x 1.4 GHz = 0.40 mW for that gate charge alone, before wiring, the receiver's own stages and
  a differential stage biased to resolve a 1.4 GHz crossing at ss_cold. The chain reads 39.10 mW at
  tt, which leaves 0.9 mW. These are hand figures from the netlist; no receiver was simulated.
- **Clock-absent hold.** The hold of R13 reads both pins directly: a NOR sees both low and a NAND
  both high, and the release waits for CLKP low. A receiver with both inputs at one level has no
  defined output (it amplifies its offset and noise), and it could clock the divider. The hold would
  have to keep reading the raw pins, force the receiver's outputs while it is raised, and time its
  release from the receiver's output. The lo_clock rows (no two phases above the switch turn-on,
  none crossing it from three periods after a stop until the next start, the first full pulse within
  5 periods) would then have to be shown again at every corner.
- **Where it belongs.** The architecture plans an LO that tolerates its clock in a later stage: at
  least 40 dBc in every mismatch sample with the duty anywhere in 48 to 52% and 30 ps of leg skew,
  in both bands, with a receiver or a duty corrector weighed on its current against the 40 mW row. A
  receiver alone does not reach that target because the duty term stays, so one built now would be
  redone there. The mid band's divider takes both latch clocks from the differential crossing by its
  current-mode latches, where the leg skew would cost 2.75 times the degrees per picosecond of the
  low band.

We decided to keep the pins driving the divider directly in the low band and to state the leg skew
in the datasheet together with the duty, because a receiver would spend much of the 0.9 mW left at
tt on the gate charge alone, reopens the clock-absent hold, and belongs to the stage that must meet
the stricter target.
