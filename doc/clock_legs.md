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

The record has not been run on the final chain yet. The table that `make legs` prints goes here,
with the commit that it ran on.

## Plumbing run at tt

One chain run at tt with 30 ps of skew checked that the parameter reaches the deck:

    signoff sim signoff/recqmod.toml chain --corner tt --at skew=30e-12 --out build/dctestlegs/legs_check

It ran on the shortened chain with the 20 ps step cap, before the record. The deck's header carries
`.param skew=3e-11`, and LO90 and LO270 rise 92.5 deg after LO0 and LO180, which leaves 87.5 deg on
the other side (read at 0.9 V from the run's lo.txt). The I pulses are 86.8 deg wide and the Q
pulses 86.1 deg. The figures of that run are below, beside the CI run of ca3f002 with no skew (5 ps
step cap). Both runs are on the extracted core.

| Figure | No skew, CI run of ca3f002 | 30 ps, plumbing run |
|---|---|---|
| Image rejection | 69.1 dBc | 36.4 dBc |
| Wanted sideband | -6.50 dBm | -6.52 dBm |
| Counter-IM3 | -57.3 dBc | -57.6 dBc |
| Detector step | 251 mV | 250 mV |
| LO gap at the switch turn-on | 7.00 deg | 5.35 deg |
| Supply power | 39.10 mW | 39.17 mW |

So 30 ps of leg skew at tt costs as much image rejection as 1% of duty (36.4 dBc at 49% in
doc/clock_duty.md). Wanted power, counter-IM3, the detector step and the supply power move little.
The gap narrows on the side where the Q pulses close in on the I pulses. The run's VDET drift in the
full reading was 5.5 mV against its 2 mV row, on a chain that was still being shortened, and the
record is to show that row on the final chain.

## What the clock source must hold

The specification's 30 dBc allows an image of 0.0316 of the wanted sideband in amplitude. We add the
image amplitudes of the mismatch, the duty error and the leg skew as if they were in phase, because
a sample's mismatch can line up with the source's errors, whose signs are not known.

- **Mismatch.** The worst of 30 fixed-seed samples at ss_cold reads 37.6 dBc in the sign-off run of
  87995ac (schematic, worst gain mismatch 2.66%), and samples 1 to 30 of doc/mismatch_long.md read
  39.8 dBc (extracted core). We take 37.6 dBc, an image of 0.0132, which leaves 0.0184 for the
  clock.
- **Duty.** A duty error of 1% costs an image of 0.0158 at tt and 0.0180 at ss_cold (51%, the worse
  side, in doc/clock_duty.md).
- **Legs.** The plumbing run gives 0.0151 for 30 ps at tt, 0.00050 per ps. The skew has not been run
  at ss_cold yet. The R26 probe of lo_divider and lo_gate on the switch load moved LO90 1.5 times as
  far at ss_cold as at tt for the same skew, so we take 0.00075 per ps there until the record gives
  the figure.

| Duty of CLKP | Leg skew for 30 dBc at tt | Leg skew for 30 dBc at ss_cold, estimate |
|---|---|---|
| 50% | 36 ps | 24 ps |
| 49.5 to 50.5% | 20 ps | 12 ps |
| 49 to 51% | 5 ps | under 1 ps |

The duty band of the datasheet (49 to 51%) spends nearly all of the clock's share at ss_cold, so the
legs and the duty must be stated together. The datasheet keeps the band as the outer limit and asks
for matched legs (under 1 ps) there, or at most 12 ps of leg skew with the duty within 49.5 to
50.5%. Once `make legs` has run, the ss_cold column above is to be taken from its table in place of
the estimate.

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
