# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Baseband

- **Transient stalls at LO edges.** The kit's pw2dn well-diode card keeps `rs = 9e-10`, which at the um scale leaves almost no series resistance, and transients stopped with "timestep too small" at ss corners and in the whole chain, or crawled at 25 Newton iterations a time point. Every deck now sets `rs=900` (0.7 ohm for a follower well) by `altermod` on each well diode. The lines name the instances, so they must follow the netlist once follower_quad is extracted.
- **Ron too high.** Switches of 60 um measured 17 ohm at tt. They are 100 um wide, 10.7 ohm at tt and 15.7 ohm at ss_cold.
- **Sink headroom at ff_hot.** With 21.5 ohm of degeneration the sink ran out of headroom at an LTE trough. It is now 14 ohm (35 mV).
- **Follower noise.** Follower and sink noise was 0.3 dB over its line with 500 um followers, so they are 1000 um wide.
- **Ideal common-mode buffer.** A first bench fed the tone sources through an ideal buffer of VCMBB. The sources now return to VCMBB directly.

## LO generator

- **Mismatched clock paths.** The select gates saw STEP in one path and its complement in the other, so the clock halves ran 409 and 305 ps. STEP is now gated with TEST ahead of both gates.
- **Overlapping phases.** A clocked keeper in the first latch rose 55 ps after it fell and the LO phases were about 125 deg wide. A ratioed cross-coupled keeper and 8/2 um stacks fixed it.
- **Slow NAND3.** A 2 um pMOS widened each pulse by about 50 ps. It is 8 um.
- **Model check failure at ff_hot.** ngspice bins a device with nf > 1 by its total width, and an nfet W=6 nf=2 failed the BSIM4 parameter check. The LO cells use nf = 1 instances only.
- **Pulse width drifts with temperature.** The latch crossing moved about 40 ps between ss_cold and ss_hot. Output stages driven from both latch nodes halved the spread.

## RF

- **Model bin.** A single 1100 um transconductor device had no model bin, because the widest bin ends at 1010 um of total width. Each side is two 540 um instances.
- **Bias replica off by 15%.** A plain diode replica gave 2.72 mA instead of 3.2 mA, because its device ran at another Vds. The replica has its own cascode now.
- **Coupling divider.** 7.2 pF coupling capacitors put only 0.85 of the RF node on the gate. They are 16 pF (0.93).
- **Tank tuning.** The first tank resonated at 725 MHz with a loaded Q of 3.4. It is 36.7 nH, with a loaded Q of 2.5 to 2.8 over the corners.
- **Counter-IM3 through the cascode gates.** Without decoupling on VCAS the counter-IM3 was -53 dBc. A 2 pF MIM on VCAS moved it to -62 dBc.
- **Gate bias settling.** An 11 kohm gate bias with the 16 pF coupling capacitor settles in 0.9 us after power-up, longer than the chain transient. It is 2 kohm (32 ns).
- **Detector sign.** An nMOS squaring pair with a load to VDD makes VDET fall with RF, while the detector row takes full scale minus muted. The pair is pMOS with its load to VSS.
