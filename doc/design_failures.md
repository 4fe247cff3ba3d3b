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
- **Clock stop on CLKN's edge.** When CLKN falls with CLKP already low, both latch clocks are low and the loop runs free until the NOR of the pins raises the hold. In a block run on the schematic (lo_divider and lo_gate with the top level's loads, not kept as a bench) every phase was off only 0.87 ns after the edge at ss_cold and 1.02 ns at ss_hot, and two phases were above the switch turn-on together for up to 100 ps. The circuit is unchanged. The datasheet gives its stop time and no-overlap statements for a stop on CLKP's edge, the only stop into both low or both high that lo_clock makes.
- **Clock table past its runs.** The Clock table stated every phase off within 0.8 ns of a stop and a restart within 3.5 clock periods, but lo_clock puts the last phase off 0.81 ns after a stop into both high at ss_hot and ends the first full pulse 3.52 periods after a restart at ss_cold (signoff sim at each corner on 16de413, schematic). The table states 0.85 ns and 4 periods.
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
- **Unsettled window at ss_cold.** The chain's figures at ss_cold were read while the bias was still settling. The pMOS reference gate (PREF, about 2 pF of mirror gates) was pulled down by 10 uA and took about 60 ns, NBIAS then took another 80 ns to charge the 18 pF of sink gates at 133 uA, and the followers switched on during the muted detector reading. The resulting RF-node step reached the transconductor gates through the 16 pF capacitors and recovered through 2 kohm with a tail near 50 ns. The wanted sideband moved by 0.18 dB between the window and one 40 ns earlier, and the LO bin there read -41 dBc where the settled circuit gives -76 dBc. The reference now runs six units (60 uA) from smaller IREF mirror devices (1/2 um, so the IREF node charges fast), a weak-inverter start-up pulls NBIAS up until it is about 0.1 V short of its final level, and the gate-bias resistors are 1.16 kohm (19 ns). The chain now prints the window drift (settle_db) and the start-up time of NBIAS, VGM and VCAS, each a row.
- **Start-up order.** A first NBIAS kick fired before VCMBB had come up, so the sinks pulled the follower outputs and the RF node to ground and dragged VGM down to 0.08 V through the coupling capacitors. Speeding up IREF and PREF first, so that VCMBB leads NBIAS, fixed it.
- **IREF mirror at short length.** Moving the IREF mirror to 2/1 um for speed cut the reference by 4% at ss_cold through channel-length modulation (PREF sits 0.8 V below the IREF diode's drain). The devices are 1/2 um, which keeps the gate area small and the error near 1.5%.
- **Wanted power margin at ss_hot.** The schematic gave -9.53 dBm at ss_hot against -10 dBm, too little before drawing. A first fix with 48 um filter capacitors (corner near 9.4 MHz) gave -8.75 dBm at ss_hot on the extracted core, but the noise estimate at tt went from -147.73 to -147.62 dBc/Hz: the larger filter impedance at 31 MHz lets more of the follower noise through, and the source noise passed at 31 MHz rises with the corner. The on-chip resistor is now 0.25 kohm with 49.5 um capacitors (the same corner), which halves the filter resistor noise and its spread with the resistor corner. That gives -147.79 dBc/Hz at tt (noise bench, extracted core); the chain figures are in the datasheet.
- **Noise contributors misread.** ngspice names MOSFET noise vectors onoise.m.PATH and resistor ones onoise_r.PATH, and the first noise bench read only the second form, so the MOSFETs were left out and the estimate read -152.4 dBc/Hz. The bench now takes every device total of either form, with a test on both.



- **Bias bench checks skipped.** ngspice's `if` does not expand a vector name built as `before_{$node}`, so the bias bench's steadiness checks were skipped with only a "checkvalid" warning. Each check now copies the value into a plain vector first, and tests/test_bias_block.py runs the control block on known waveforms.
- **IREF step read during start-up.** With the IREF step at 500 ns, VGM was still drifting by more than 1% of the step at ss_hot, because the follower outputs, which reach VGM through the coupling capacitors, settle with the 3 kohm sources and the filter capacitors. The step is at 800 ns, and the bench fails a run where VGM or NBIAS moves by more than 1% of its step in the 100 ns before it.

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

The four levers of the last stage (a low-pass at the follower outputs, quieter sinks, a smaller
filter resistor, LO power moved to the followers) are attempts 6 to 9 in doc/output_noise.md,
with the analysis that puts the row out of reach at 1.8 V and 40 mW.

Width does not help because the followers are in weak inversion, where gm only follows the
current. The remaining lever is follower current, and the supply row (40 mW at tt) leaves about
1.6 mA for it, worth about 0.6 dB. Attempts 2 to 5 used the ideal 25% fundamental for the wanted
sideband; the noise bench now takes the measured window fundamental from the path-gain runs,
which puts the first-cut design at -147.7 dBc/Hz.

## Drawn core

- **Well diodes and extraction.** Magic extracts no p-well to deep n-well diode, only a linear overlap capacitance (0.12 fF/um2, 124 fF a follower), so LVS would have found four diodes against none and every bench line naming them would have failed on the extracted netlist. The diodes moved to the top level, sized from the drawn wells (1034.55 um2 and 219.4 um a follower). The kit's junction gives 321 fF at tt, so keeping it beside Magic's overlap (445 fF in all) is closer than Magic's 124 fF alone.
- **Sink degeneration in generator strips.** A 100 um wide res_high_po has no generator form. Each sink now has 17 strips of 5.73 x 2.91 um (238 ohm each, 14 ohm in parallel), the same 35 mV as before, so the bias replica needed no change.
- **Hierarchical extraction lost the coupling.** Extracting the hierarchy booked every coupling across a cell boundary to the substrate (OIP to VDD 0 fF against 299 fF). The extraction flattens the cell first.
- **Via errors at the generator's strips.** The generator's source and drain strips are 0.23 um of metal 1, narrower than a via1, which gave 6,656 via.5a errors. The metal is widened to 0.26 um around each via column.
- **Split sink source.** The P sink halves sit at both ends of the row and each fed only its own resistor group, so TIP came out as two nets. A metal 3 tie joins them.
- **Vias missing from the GDS.** Via areas under 0.26 um produce no cut in Magic's GDS, and `gds write` only reports the count of problems. LVS then found 35 nets against 11. Vias are at least 0.26 um.
- **Unbalanced RF nodes.** RFN first ran 0.4 um from the LO bars, which gave 4.66 fF of LO coupling against 3.28 fF on RFP. Grounded tracks on both sides of the RF pair give both 3.10 fF.
- **Switch ports.** The switch cell's labels were not ports, so its extracted subcircuit had none and the fold could not match it to the schematic. Each label is now a port numbered in the schematic's order.
- **Strict number parsing.** The fold step first read "w=1o" as 1. Its parser now fails on any malformed number.

## Test mode and logic

- **Double clock edges in d_cosim.** The first DC test deck fed the sequencer's clock through an adc_bridge with a threshold band (0.5 to 1.3 V). Each rising edge then passed 0, x, 1, and Icarus counted both steps as rising edges, so every held state lasted 80 ns instead of 160 ns. The bridge has one threshold now, and the deck's rows check the hold time of every state.
- **No timescale in d_cosim.** The RTL has no timescale, and with Icarus's default unit the sequencer's outputs did not follow the clock inside ngspice. The DC test compiles a one-line timescale of 1 ns ahead of the RTL.
- **Both clock pins low in the DC test.** With both pins low every phase is off from power-up, the ATB sinks pull ATBP and ATBN below ground while TEST is still low, and the pass gates' nMOS drag the floating RF nodes to about -0.4 V. In a whole-circuit run with the extracted core a good part then failed the all-off reading, its pins rising about 2 mV where a fall of 30 mV is needed. The dctest bench holds CLKP low and CLKN high, and the datasheet states those levels for the test.
- **Defective layouts and the fold.** The first open-switch and weak-follower faults rebuilt the folded netlist as drawn, but signoff compares a cell's extracted netlist with its schematic and voids the run ("not an extraction of this cell"), which is no catch. Each DC test fault now also drops the cell's extracted key in its copy, so signoff extracts the defective layout itself.

## Long records

- **Cascode overstress at an LTE peak.** The LTE-like record through the model put the nfet_01v8 cascodes at 2.28 V drain to source at ff_hot and 2.03 V at tt, over the 1.95 V to which the device's models hold. No VCAS fits a thin-oxide cascode, because the tank swings 0.9 V either side of 1.94 V there. The cascodes are now nfet_g5v0d10v5 (1000 x 0.5 um a side), the bias replica's cascode is the same device with VCAS 0.6 V over VGM, and the tank capacitor is 22.5 um square. The record now reads 2.30 V at ff_hot (doc/lte_record.md). A first retune to 697 MHz at tt cost 0.43 dB of wanted power at ss_hot (-9.09 dBm, chain on the extracted core); tuning the tank to 710 MHz at tt, so that the high capacitor corner stays near the tone, gives -8.72 dBm.
- **Model counter-IM3.** The model's counter-IM3 from the transconductor's swept DC curve and the follower's HD3 reads 9 to 20 dB under the chain's over the four corners (sign-off run of 7cac735). The RF block alone, driven at f_LO with the LO third harmonic, lands near the chain, so the product arises dynamically in the RF block and the static model has no term for it. The model bench prints both figures side by side.


## Repairs after the review of the built specification

- **Unsettled detector reading.** The chain loaded VDET with 10 pF and read the muted level at 80 to 100 ns, while VDET still charged from 0 V, so a muted-throughout run at ss_hot printed a 312.8 mV step. A 10 Mohm meter took the time constant down to 36 to 58 ns, but a settled muted reading then needed the tone at 400 ns and a chain 62% longer. The detector's two smoothing capacitors are now 0.33 pF, and the tone starts at 250 ns.
- **Muted baseband through a B-source.** Writing `{1 - mute}` inside the baseband B-source expressions gave a 1 V sine in place of silence. The factor is a `.param` of its own (`bbscale`).
- **Drift figures read as a missing prefix.** signoff took drift values far under 2 mV for a mV figure that lacks its prefix. The chain bench lists them in `as_printed`.
- **Runt clock pulses at restart.** The first clock-absent hold released the divider on either clock level, which let a runt pulse through at the restart and overlapped two phases. The hold is released only while CLKP is low.
- **Conduction angle lost to the hold.** The series pMOS that lets hold pull I and IB low cost about 2.6 deg of pulse width at ss_hot. The first inverter pMOS of each gate grew from 8 to 12 um, which leaves a net gain of about 2.4 deg.
- **Chain counter-IM3 did not follow the coil.** Coupling the tank halves improved rf_block's counter-IM3 by 12.7 dB at tt, but the chain's only by 0.5 dB, because the followers' HD3 while driving the switched RF node is as large as the transconductor's part (-65.4 against -64.9 dBc at tt). The model gained a path HD3 term; the circuit is unchanged.
- **Model LO leakage after the coil change.** The 17.6 ns path-gain runs still hold an f_LO tail that decays with about 10 ns after the LO start, and with the coupled coil it dominated the model's LO leakage (-56.7 against -75.3 dBc). The model reads the LO feed after 80 ns.
- **Pair cut-off at LTE peaks.** The 98.8 mV LTE peak on rf_block rested on a 6.4 dB peak over the tone, while the 16-tone transient peaks at 161 mV a side at the gate, so one side of the pair cuts off. Class-AB operation is accepted and its ACLR recorded; the gate peak and the sink's trough at ff_hot are in signoff/pending.
- **Overwritten LO record.** The model bench's chain and path-gain runs both wrote lo.txt when run side by side. The chain runs in a folder of its own.
- **DC test window.** The single-ended window (0.27 to 0.45 V) failed a good part at ss_cold_rlow (0.252 V) and at ff_hot_rhigh (0.467 V), because the ATB levels follow the poly corner through VCMBB. The window is 0.22 to 0.50 V, and the differential, drift and all-off readings screen.
- **VGM overshoot was VCMBB's step.** With one switch pair on, VCMBB's 20 mV move at the IREF step reached VGM through the coupling capacitors, and the row read 92 to 145% of VGM's own 1 to 2 mV step. The bench holds the RF nodes, and VGM reads 0% at all 20 corners.
- **CI over 30 minutes.** The configurations ran one after another, and the weak-follower fault alone takes about 5 minutes of four cores, because signoff extracts the defective layout unfolded. The configurations run side by side, and the DC test with its two layout faults has a configuration of its own.
- **The flow under a parallel make.** With the configurations run from a make with -k, -j and -O, the flow bench's call of the OpenROAD flow's own make inherited those flags through MAKEFLAGS and stopped after the floorplan ("Target 'finish' not remade because of errors"), and under the load of five configurations at once the chain and model benches ran past signoff's 30-minute time-out. The flow script and the sign-off target now clear the make flags, the configurations run in two lanes (recqmod on six cores, the rest on two), and the chain and model benches have a 60-minute ceiling.

## Sign-off within its budget

- **A shorter chain did not hold.** At the 20 ps cap the muted reading could not start earlier: at ss_cold VDET still drifts 2.8 mV over a reading from 170 to 210 ns, against the 2 mV row, and a window 140 ns after the tone left image rejection at tt 0.3 dB short of the 5 ps run. The chain keeps its 582.86 ns and its windows, and the saving comes from the step control alone.
- **Image rejection at the edge of its tolerance.** The 20 ps cap with trtol 20 reads image rejection 0.97 dB under the 5 ps cap at tt, and a 15 ps cap reads lower still (67.41 against 69.05 dBc), so a finer cap is not always closer. Every change of the chain's step control needs its own side-by-side run.
- **Slow DC sweeps in the compatibility mode.** signoff runs decks with ngbehavior set to hsa, and there a whole-circuit DC sweep point took about 60 Newton iterations against about 3 in ngspice's own mode (a 101-point sweep, 19.5 s against 0.95 s). The model bench now sweeps the transconductor and the follower on narrower, coarser grids (214 points against 1554); on the landed data the fitted terms move by 0.04 dB at most.
- **Short model reference not settled.** A whole-circuit reference with its window 160 ns after the start read the LO bin at -50.8 dBc and counter-IM3 3.8 dB off the chain at ss_hot, and one started from the operating point was no better. The model's reference starts the tone at 10 ns and its window at 300 ns (482.86 ns), and it no longer prints LO leakage, which it reads about 9 dB off.
- **Path-gain runs at a coarser cap.** A 10 ps cap moved a mismatch sample's gain mismatch by 0.027 percentage points and its image rejection by 0.64 dB, a 4-period window moved the image rejection by 5.6 dB, and device bypass by 3 dB. The path gains still rise by about 2.6% across the 8-period window at ss_cold, so the window's place and length stay, and the runs take an 8 ps cap on KLU.
- **XSPICE cuts trtol.** ngspice sets trtol to 1 whenever a circuit holds XSPICE devices, and each edge of the DC test's analog tester clock cost about nine timepoints. The tester clock now reaches the sequencer as d_source events, xtrtol is set to 7, and the cap is 5 ns.
- **Time reversal in d_cosim.** With a cap above 1 ns and d_cosim's default 1 ns output delay, a retried step could end before a clock edge that Icarus had already taken ("time reversal in Icarus Shim VPI"). The sequencer's output delay is 6 ns, above the cap, and a test holds that order.
- **Zero-length states.** Read at the sampled points, a sample taken where the two phase bits cross named a state of no length, a latent false failure that the coarser step made likely. State boundaries are interpolated at the control levels' mid-level crossing, and states under 1 ns are ignored.
- **Model counter-IM3 by phase.** Adding the transconductor term and the path HD3 as phasors, with the LO third-harmonic image measured from the path curves (0.266 at 27.7 deg at tt), moved the model's agreement to 4.9, 3.9, 1.2 and 5.9 dB at tt, ss_hot, ss_cold and ff_hot, against 1.8, 3.1, 0.8 and 2.9 dB for the worst-phase sum. The terms themselves are off: the chain's transconductor product (RFOUT's counter-to-wanted ratio less the RF node's) reads -57.2 dBc at tt, while the model's transconductor term reads -66.8 dBc, and its path term -68.6 dBc against the chain's -85.3 dBc at the RF node. The row stays in signoff/pending.
- **LO block at a 10 ps cap.** The first relaxed lo_block kept its gap within 0.14 deg of the 2 ps cap at tt, ff_hot and fs_hot_hv, the corners run side by side, but CI then read 0.89 deg at ff_cold_hv, where the 2 ps cap reads 2.29 deg. The cap is 5 ps, which holds the gap within 0.06 deg at all fifteen locked and crossed corners, and the side-by-side record now covers every corner of the row.
- **Clock-leg record at CI's step control.** At tt the chain at the 20 ps cap read 47.0 dBc of image rejection with 20 ps of leg skew, above its 46.6 dBc at 10 ps, while the 5 ps cap reads 41.2 and 47.3 dBc. The accuracy record holds image rejection within 1 dB at the nominal clock, where the image is near -68 dBc, but with an image near -40 dBc the coarse step is off by up to 5.8 dB. The clock-leg and duty points behind the datasheet's statements were run again at the 5 ps cap, where CI's step control reads up to 1.3 dB high.

## Mid band

- **Clock corners cost the mid chain's time.** With pulse sources at 3.85 GHz the mid chain took 123,516 timepoints in 533 ns, because ngspice restarts from a tiny step at every corner of a pulse, four times a clock period. The mid benches drive the clock pins with a square wave of rounded edges (tanh of a sine, about 23 ps from 10 to 90%), which has no breakpoints, and the same run took 26,698 timepoints.
- **Detector reading and the image beat.** With a first-cut LO whose phases overlapped, the mid chain's image rejection was 38.8 dBc at tt, and VDET rippled by about 10 mV at twice the tone (the envelope of the wanted tone and its image), which the full-scale reading took for a 6.4 mV drift.
- **IBIAS starved at ss_cold.** An nMOS switch in series with lo_mid's reference current had only 0.8 V of gate drive, and the tails ran at 20 to 30% of their target. The reference passes a transmission gate.
- **IBIAS pin at 67 V.** With EN low an ideal current source drove the open pin far above the supply. The pin is parked at VDD while the LO is off, so the mirror that feeds it carries no current.
- **Balanced latches after the start.** The tail gates took over 10 ns to charge from 20 uA, and the latches then sat balanced. A second mirror at eight times IBIAS charges the tails, and a bleed presets the latches.
- **Tail current spread.** Mirrors at L = 0.15 spread the tail current by a factor of two across the corners. The tails are at L = 0.3 and the reference at L = 0.5.
- **Current-mode pulses into CMOS.** Current-mode pulse outputs with select devices stacked on top cannot fall below about VDD - 0.9 V, so a CMOS inverter cannot sense them. A comparator per phase cost 2.2 mA, gave no pulse at ss_cold and ss_hot, and widened the pulses by 15 to 30 deg at tt and ff_hot, where adjacent phases overlapped.
- **Balun moved by the MIM corner.** A 48 nH tank coil with the lattice at 1.85 GHz and 3 pF DC blocks gave -8.9 dBm at tt and 2.0 dB across the band at ff_hot. The tank and the lattice are stagger-tuned above the band with small DC blocks that take part in the match.
- **Tank read through the ammeters.** Reading gm and the tank's response from the drain ammeters counted the cascode drains' capacitive current, and the tank seemed to peak at 2.0 GHz instead of 1.76 GHz. gm is read at 200 MHz and the tank from a current injected at its nodes.
- **Ron from the operating point.** 1/gds of a switch read 17.8 ohm and missed the terminal resistances. Ron is read with 10 uA into the RF node (20.4 ohm at tt).
- **Mirror headroom for VCASM.** VCASM at 1.45 V left 0.17 V across the mid transconductor's bias mirror at ss_cold. The resistor between VCASM and VGMM is 2.2 kohm, which costs 0.08 dB of wanted power against a higher VCASM.
- **The low band's step control skews the mid LO.** At the low chain's 20 ps cap with trtol = 20 the mid LO's I pulses came out 1.4 deg wider than its Q pulses and 0.9 deg off quadrature from about 100 ns on, and the mid chain read 39.3 dBc of image rejection at tt, against 60.6 dBc at a 5 ps cap. The same cell on its own, at a 2 ps cap, is within 0.11 deg. The VDET ripple at twice the tone from that image failed the full-scale reading's drift row. The mid chain keeps the 20 ps cap on KLU at the default trtol of 7, which reads 60.5 dBc; a 10 ps cap at either trtol also held, at more timepoints.
- **Mid path gains at a coarser cap.** An 8 ps cap in the mid band's path-gain runs, against the 4 ps that they use, moved four samples at ss_cold by up to 0.15 deg of skew, 0.09 points of gain mismatch and 2.2 dB of image rejection, outside the side-by-side record's tolerances, so the mid band keeps 4 ps, at about twice the CPU.
- **Passive CML to CMOS.** AC-coupled self-biased inverters took the mid divider's ±0.22 V outputs to only 0.96 to 1.67 V, too slowly. Two clocked comparators, clocked from the pins, read the divider outputs instead, so the current-mode delay is out of the pulse's timing path.
- **Comparators clocked from CK and CKB.** The gating selects then arrived with the clock edge at the slow corners. The comparators take their clock from the pins.
- **Floating selects.** Coupling drove a floating select node to -0.7 V. The selects are static, with keepers.
- **Comparator reset too weak.** A 2 um reset left the comparator outputs near 1.4 V, and it resolved the same side every cycle. The reset is 6 um.
- **Start-up bleed against matching.** A 1 um bleed skewed the comparators and gave up to 1.1 ps of systematic width mismatch at ss_hot and 4 GHz. The bleed is 0.42/2 um (1.5 uA).
- **Width sigma of the phase gates.** A 12 um clock pMOS in each phase gate gave 1.0 to 1.1 ps of width sigma at ss_cold. It is 36 um (0.71 ps for the pair difference).
- **Mid clock receiver.** An 8 um pass device with a series enable gave an 80 ps CK rise, and a 2 um pull-down let pulses widen to 122 deg. The receiver has a 48 um pass device, no enable, and an 8 um pull-down.
- **A fault that voids its run.** The first planted lo_mid fault (a 12 um LOM90 driver) left no LOM90 pulse at ss_cold, so the block bench's post voided that run, and signoff, which needs a measured row to go from pass to fail, did not count the fault as caught (CI run of b2851f7). The planted driver is 18 um, which leaves LOM90 0.1 V under VDD - 0.2 V at ss_cold with every run measured.
- **A pending row that was met.** The mid band's noise read -149.70 dBc/Hz in a run on schematic followers and -150.02 dBc/Hz in CI on the extracted followers, so its pending row failed the CI run as stale. The row is off the pending list, met by 0.02 dB.
- **A figure that moved with the extraction.** The mid band's full-scale detector drift at ss_hot read 3.31 and 3.99 mV in the CI runs of b2851f7 and 16de413 and under 2 mV in that of c5e53eb, on the same circuit, so its pending row went stale. Magic writes the extracted capacitors in a different order each time, and in chain_mid that order alone moved the drift from 0.35 to 4.81 mV and image rejection from 47.4 to 59.1 dBc at ss_hot (six orders of one extraction of c5e53eb). fold.py writes the capacitors in one order, so CI repeats its figures. The spread itself stays open in signoff/pending.
