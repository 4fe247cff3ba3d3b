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
- **Skew and width mismatch.** The first cut gave a skew sigma of 0.73 deg and a width mismatch of 1.9% per pulse in 30 samples at ss_cold, led by 0.6 um copy inverters, the latch clock pMOS and the NAND3 end pMOS. Every timing device is now at least 1.5 um wide, which gives 0.32 deg and 0.75%. The width target (1% at 3 sigma) is still missed, because four times the gate area does not fit the LO current budget.
- **Test mode at ss_cold.** After the select stacks grew, the 0.6/1.2 um test-clock legs switched too slowly and held phases read 1.3 V and 0.9 V. The legs are 2/3 um and the NOR gates 1.5/4 um.
- **Pulse widths across corners.** With latch pMOS only twice the nMOS width, IB fell 80 ps before I rose at ss_cold and pulses shrank to 68 deg, while ff_hot overlapped. Clocked devices of 16/4.5 um brought the difference to -27 ps at ss_cold and +7 ps at ff_hot.
- **Overlap at ff_hot.** A stronger NAND3 nMOS stack moved the rising LO edge earlier and the gap at 0.9 V went to -1.5 deg. The stack stays at 5 um with an 8 um first-inverter pMOS, which restores a 2 deg gap.
- **LO current.** The upsized drivers drew 4.65 to 4.9 mA at tt. Shared-diffusion junction areas on the split drivers and smaller NAND3 pMOS that never set an edge brought it to 4.42 mA.

## RF

- **Model bin.** A single 1100 um transconductor device had no model bin, because the widest bin ends at 1010 um of total width. Each side is two 540 um instances.
- **Bias replica off by 15%.** A plain diode replica gave 2.72 mA instead of 3.2 mA, because its device ran at another Vds. The replica has its own cascode now.
- **Coupling divider.** 7.2 pF coupling capacitors put only 0.85 of the RF node on the gate. They are 16 pF (0.93).
- **Tank tuning.** The first tank resonated at 725 MHz with a loaded Q of 3.4. It is 36.7 nH, with a loaded Q of 2.5 to 2.8 over the corners.
- **Counter-IM3 through the cascode gates.** Without decoupling on VCAS the counter-IM3 was -53 dBc. A 2 pF MIM on VCAS moved it to -62 dBc.
- **Gate bias settling.** An 11 kohm gate bias with the 16 pF coupling capacitor settles in 0.9 us after power-up, longer than the chain transient. It is 2 kohm (32 ns).
- **Detector sign.** An nMOS squaring pair with a load to VDD makes VDET fall with RF, while the detector row takes full scale minus muted. The pair is pMOS with its load to VSS.

## Integration

- **Transconductor bias start-up.** The first VGM replica ran at 42 uA and had to charge the two 16 pF coupling capacitors through the gate resistors. VGM sat at 0.30 V 120 ns after power-up, and the chain at tt gave -15 dBm with 27 mW of supply. A 5 pF capacitor added on VGM first, on the guess that the replica rectified switching kicks, made it worse (-21.7 dBm). The replica is now 1/9 of a half-circuit at 356 uA with 1.8 pF on VGM, and the chain gives -7.1 dBm.
- **Follower DC.** With the first bias recipe the followers sat at 0.296 V and 2.34 mA at tt, because the narrow replicas fall in other model bins than the 1000 um devices. The VCMBB resistor is 15.6 kohm and the NBIAS reference runs at 133 uA, which gives 0.356 V and 2.53 mA.
- **Noise contributors misread.** ngspice names MOSFET noise vectors onoise.m.PATH and resistor ones onoise_r.PATH, and the first noise bench read only the second form, so the MOSFETs were left out and the estimate read -152.4 dBc/Hz. The bench now takes every device total of either form, with a test on both.

## Output noise

The noise row (at most -150 dBc/Hz at f_LO +/- 31 MHz, tt) is not met. The followers in the kit's
models sit near weak inversion at 2.5 mA (gm/Id about 16, gm 38 mS), and their channel noise
folded onto the RF node is about 3.5 dB above the plan's line. Each attempt below was run with
the noise bench at tt on the schematic.

| Attempt | Change | Followers and sinks | Total |
|---|---|---|---|
| 1 | Followers 500 um wide (bb_block bench, baseband figure) | 0.3 dB over the plan's line | not run |
| 2 | Followers 1000 um wide, L = 0.5 um | -152.0 dBc/Hz | -148.5 dBc/Hz |
| 3 | Followers 2 x 1000 um in parallel | -152.0 dBc/Hz | -148.6 dBc/Hz |
| 4 | Followers at L = 1 um | -150.5 dBc/Hz | -147.8 dBc/Hz |
| 5 | Sink degeneration doubled to 28 ohm | -152.2 dBc/Hz | -148.6 dBc/Hz |

Width does not help because the followers are in weak inversion, where gm only follows the
current. The remaining lever is follower current, and the supply row (40 mW at tt) leaves about
1.6 mA for it, worth about 0.6 dB. Attempts 2 to 5 used the ideal 25% fundamental for the wanted
sideband; the noise bench now takes the measured window fundamental from the path-gain runs,
which puts the first-cut design at -147.7 dBc/Hz.
