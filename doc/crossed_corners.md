# Crossed corners

The locked corners (tt, ss_cold, ss_hot and ff_hot) put slow transistors with high-value
resistors and capacitors at 1.62 V, and fast transistors with low-value ones at 1.98 V. A block can
still fail between them, where the supply, the temperature, the poly resistors and the MIM
capacitors sit at the other end of their range. We therefore run every block bench once at the
crossings that the specification's ranges allow (1.62 to 1.98 V, -20 to 85 C), with the kit's
rule that resistors and capacitors move together.

The corners are kept in signoff/crossed.toml, which also holds copies of the locked corners under
their own names for comparison. Every figure below comes from the schematic netlists, one run of
`signoff sim signoff/crossed.toml BENCH --corner NAME` a bench and corner, and `make crossed`
repeats the whole sweep one run after another. The locked LO rows were run the same way from
signoff/recqmod.toml. The LO, baseband and RF cells were the same for every run of their bench.
The bb_block runs placed the follower well diodes at the first cut's area (1250 um2 a follower);
the benches now take the drawn area (1034.55 um2), which was not rerun across the sweep. The
rf_block and bias_block runs were made again on the committed circuits, with the thick-oxide
cascodes. The lo_phase_gap_crossed row of signoff/crossed.toml holds the LO gap at every
LO crossing in CI. The dc_test_crossed row holds the DC test at the five resistor and
capacitor crossings in CI.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | -20 | high | all |
| ff_hot_lv | ff | 1.62 | 85 | low | all |
| ff_cold_hv | ff | 1.98 | -20 | low | all |
| ss_cold_rlow | ss | 1.62 | -20 | low | bb_block, rf_block, bias_block, dctest |
| ss_hot_rlow | ss | 1.62 | 85 | low | bb_block, rf_block, bias_block, dctest |
| ff_hot_rhigh | ff | 1.98 | 85 | high | bb_block, rf_block, bias_block, dctest |
| tt_rhigh | tt | 1.8 | 27 | high | bb_block, rf_block, bias_block, dctest |
| tt_rlow | tt | 1.8 | 27 | low | bb_block, rf_block, bias_block, dctest |
| sf and fs at cold_lv, cold_hv, hot_lv, hot_hv | sf, fs | 1.62, 1.98 | -20, 85 | typical | lo_block, bias_block |

The LO cells hold no kit resistor or capacitor, so the resistor and capacitor crossings do not
bear on lo_block. The baseband and RF benches are nMOS paths fed from ideal replica currents, and
the detector's pMOS pair is biased by a pMOS replica of itself, so sf and fs add nothing there
that ss and ff do not cover. bias_gen mirrors through pMOS into nMOS replicas, and bias_block
runs at every corner.

## LO generator

The gap is the least time, in degrees of the 700 MHz LO, from the fall of one phase to the rise
of the next at 0.9 V on the switch gates. Widths and skew are read at half the supply. A run
passes when it prints every figure, its gap is positive, and the held phases in test mode and
with LOEN low are within 50 mV of their rails.

| Corner | Width at VDD/2 (deg) | Width at 0.9 V (deg) | Gap at 0.9 V (deg) | Skew (deg) | Rise, fall (ps) | Start-up (ns) | IDD (mA) | Result |
|---|---|---|---|---|---|---|---|---|
| tt (locked) | 84.6 to 84.8 | 84.5 to 84.7 | 5.35 | -0.084 | 48, 48 | 0.33 | 4.42 | pass |
| ss_cold (locked) | 76.0 to 76.4 | 74.5 to 74.8 | 15.27 | -0.156 | 59, 54 | 1.24 | 3.83 | pass |
| ss_hot (locked) | 80.9 to 81.2 | 79.2 to 79.5 | 10.59 | -0.143 | 61, 62 | 0.89 | 3.94 | pass |
| ff_hot (locked) | 86.9 to 87.0 | 88.0 to 88.1 | 1.95 | -0.042 | 46, 48 | 0.68 | 5.25 | pass |
| ss_cold_hv | 84.5 to 84.7 | 85.5 to 85.6 | 4.43 | -0.068 | 46, 45 | 0.72 | 4.82 | pass |
| ff_hot_lv | 83.6 to 83.8 | 82.0 to 82.2 | 7.85 | -0.090 | 54, 54 | 0.77 | 4.06 | pass |
| ff_cold_hv | 87.4 to 87.4 | 88.2 to 88.2 | 1.78 | -0.026 | 39, 37 | 0.63 | 4.92 | pass |
| sf_cold_lv | 75.8 to 76.1 | 74.3 to 74.5 | 15.51 | -0.121 | 59, 50 | 0.79 | 3.86 | pass |
| sf_cold_hv | 84.9 to 85.0 | 85.8 to 85.9 | 4.09 | -0.049 | 46, 42 | 0.69 | 4.84 | pass |
| sf_hot_lv | 81.5 to 81.8 | 79.9 to 80.1 | 9.97 | -0.108 | 59, 57 | 0.82 | 3.96 | pass |
| sf_hot_hv | 86.1 to 86.2 | 87.2 to 87.3 | 2.70 | -0.047 | 50, 49 | 0.71 | 5.06 | pass |
| fs_cold_lv | 82.1 to 82.3 | 80.8 to 81.0 | 9.07 | -0.130 | 49, 49 | 0.76 | 3.86 | pass |
| fs_cold_hv | 86.8 to 86.9 | 87.7 to 87.8 | 2.26 | -0.055 | 41, 42 | 0.68 | 4.89 | pass |
| fs_hot_lv | 83.9 to 84.1 | 82.3 to 82.6 | 7.52 | -0.123 | 55, 58 | 0.82 | 4.02 | pass |
| fs_hot_hv | 87.4 to 87.6 | 88.5 to 88.6 | 1.43 | -0.061 | 46, 50 | 0.71 | 5.16 | pass |

Every LO crossing keeps a positive gap. The smallest is 1.43 deg at fs_hot_hv (fast nMOS, slow
pMOS), below the 1.95 deg of ff_hot. A one-off dc sweep (not committed) of one 100 um switch with its source at 0.30 to
0.40 V, at ff_hot, ff_cold_hv and fs_hot_hv, gives under 1/100 of its conductance at a 1.62 V gate
when the gate is at 0.9 V, so the gap at 0.9 V is a conservative reading of the overlap. The
narrowest pulses (75.8 deg at sf_cold_lv) are close to those of ss_cold (76.0 deg), and the
test-mode and LOEN checks held at every corner.

## Baseband

Ron is the I switch resistance with LO0 held at the supply. The LTE trough is the sink's mean
drain-source voltage less 2.09 times its tone swing.

| Corner | Follower DC (V) | Sink current (mA) | Ron (ohm) | Filter corner (MHz) | Follower gain | Sink Vds, DC (mV) | Sink Vds at an LTE trough (mV) | Wanted at RF node (dB) | bench_failures |
|---|---|---|---|---|---|---|---|---|---|
| tt (locked) | 0.350 | 2.50 | 10.7 | 9.35 | 0.984 | 316 | 194 | -2.67 | 0 |
| ss_cold (locked) | 0.384 | 2.53 | 15.7 | 8.35 | 0.986 | 344 | 225 | -2.86 | 0 |
| ss_hot (locked) | 0.405 | 2.54 | 20.6 | 8.32 | 0.984 | 363 | 245 | -2.96 | 0 |
| ff_hot (locked) | 0.315 | 2.46 | 11.0 | 10.52 | 0.980 | 285 | 161 | -2.48 | 0 |
| ss_cold_hv | 0.386 | 2.53 | 9.1 | 8.35 | 0.986 | 347 | 228 | -2.89 | 0 |
| ff_hot_lv | 0.313 | 2.46 | 15.6 | 10.52 | 0.979 | 283 | 158 | -2.49 | 0 |
| ff_cold_hv | 0.299 | 2.44 | 5.9 | 10.55 | 0.982 | 270 | 145 | -2.39 | 0 |
| ss_cold_rlow | 0.291 | 2.46 | 12.6 | 10.60 | 0.982 | 262 | 136 | -2.40 | 0 |
| ss_hot_rlow | 0.307 | 2.48 | 16.6 | 10.57 | 0.979 | 276 | 152 | -2.50 | 0 |
| ff_hot_rhigh | 0.415 | 2.54 | 11.9 | 8.29 | 0.984 | 374 | 257 | -2.97 | 0 |
| tt_rhigh | 0.397 | 2.53 | 11.4 | 8.32 | 0.985 | 357 | 239 | -2.91 | 0 |
| tt_rlow | 0.301 | 2.46 | 10.1 | 10.57 | 0.981 | 272 | 147 | -2.45 | 0 |

Every run passed its own checks. Two figures move outside the locked span:

- The follower DC follows the poly corner, because VCMBB is an absolute IREF times a
  res_high_po. It runs from 0.291 V (ss_cold_rlow) to 0.415 V (ff_hot_rhigh), against 0.315 to
  0.405 V at the locked corners.
- The least sink headroom at an LTE trough is 136 mV at ss_cold_rlow, against 161 mV at ff_hot.
  The sink's Vdsat at that operating point is about 85 mV, so it stays in saturation. The
  smallest margin over Vdsat is at ss_hot_rlow (152 mV against about 119 mV).

The trough column takes 2.09 times the tone swing, the plan's 9.4 dB crest against the tone's
3 dB, and reads high. The 16-tone record on transistors (doc/lte_record.md) takes the sink to
134 mV at tt and 115 mV at ff_hot, 60 and 46 mV under the column, and at ff_hot 3 mV under the
replica Vdsat of 118 mV, so the sink leaves saturation at the deepest trough there. The crossings
were not run with the record.

## RF

The pair current and gm are those of one side, biased by the bench's replica from an ideal
current. The LTE limit is Vov_eff (1 + gm Rs), the gate swing a side at which the far side of the
pair runs out of current. The LTE peak at the gate is the 16-tone record's RF-node peak on
transistors at tt (174.4 mV a side, doc/lte_record.md) times each run's gate ratio. These runs
took 98.8 mV a side, so the column below is their figure times 174.4 / 98.8, which matches the
record's own gate peak at tt (161 mV) and reads 2.4 mV over it at ff_hot (156.5 mV).

| Corner | Pair current (mA) | gm (mS) | Degeneration (ohm) | LTE limit at the gate (mV) | LTE peak at the gate (mV) | Tank f0 (MHz) | Detuning (dB) | Detector step (mV) | Wanted (dBm) | Counter-IM3 (dBc) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (locked) | 3.16 | 53.3 | 5.13 | 151 | 161 | 710 | -0.00 | 266 | -6.38 | -59.1 | pass |
| ss_cold (locked) | 3.14 | 59.8 | 5.75 | 141 | 162 | 673 | -0.24 | 328 | -6.37 | -54.9 | pass |
| ss_hot (locked) | 3.14 | 51.0 | 5.88 | 160 | 162 | 672 | -0.25 | 203 | -7.51 | -57.9 | pass |
| ff_hot (locked) | 3.22 | 47.8 | 4.50 | 164 | 159 | 751 | -0.51 | 170 | -7.33 | -60.2 | pass |
| ss_cold_hv | 3.16 | 60.1 | 5.75 | 141 | 162 | 675 | -0.21 | 346 | -6.27 | -55.2 | pass |
| ff_hot_lv | 3.19 | 47.3 | 4.50 | 163 | 159 | 749 | -0.47 | 162 | -7.42 | -59.7 | pass |
| ff_cold_hv | 3.21 | 63.1 | 4.40 | 130 | 159 | 752 | -0.54 | 325 | -5.33 | -53.2 | pass |
| ss_cold_rlow | 3.16 | 60.3 | 4.40 | 133 | 159 | 747 | -0.44 | 296 | -5.30 | -50.5 | pass |
| ss_hot_rlow | 3.15 | 51.2 | 4.50 | 152 | 159 | 746 | -0.41 | 182 | -6.49 | -53.5 | pass |
| ff_hot_rhigh | 3.21 | 48.0 | 5.88 | 172 | 162 | 676 | -0.19 | 199 | -8.07 | -60.5 | pass |
| tt_rhigh | 3.15 | 53.1 | 5.80 | 155 | 162 | 674 | -0.21 | 257 | -7.19 | -59.6 | pass |
| tt_rlow | 3.17 | 53.5 | 4.44 | 146 | 159 | 749 | -0.48 | 228 | -6.22 | -56.9 | pass |

The record's gate peak is over the LTE limit at nine of the twelve corners, by up to 29 mV at
ff_cold_hv (159 mV against 130 mV), and under it only at the three fast hot corners (ff_hot,
ff_hot_lv and ff_hot_rhigh). Where it is over, the far side of the pair cuts off at the LTE
peaks and the pair runs class-AB there. The transient at tt takes the far side down to 0.09 mA
against a 3.06 mA bias, under a tenth of its bias for 0.29% of the period, and at ff_hot to
0.19 mA against 3.31 mA. ACLR on transistors is -51.7 dBc at tt and -54.4 dBc at ff_hot
(doc/lte_record.md). The MIM corner moves the tank between 672 and 752 MHz and costs at most
0.54 dB at the wanted tone, and the detector step stays at 162 mV or more. These RF runs were
made again after the cascodes became thick-oxide devices and the tank was retuned to 710 MHz at
tt (signoff sim of signoff/crossed.toml rf_block at the twelve corners in one run), with the
tank's half-coils still uncoupled. The coupled coil (k = 0.7) leaves the gate ratio and the LTE
columns as they are.

## DC test

benches/dctest_bench.py runs the whole circuit with the LO clock stopped (CLKP low, CLKN high) and
the test sequencer in d_cosim, and the tester reads both ATB pins at the end of each held state
with 10 uA drawn from each. The single-ended levels follow the follower DC, which follows the
poly corner through VCMBB. At ss_cold_rlow the lowest reading was 0.252 V, under the old 0.27 V edge of the level
window, and at ff_hot_rhigh the highest was 0.467 V, over its 0.45 V edge, although the
differential readings were good at both. The level window is now 0.22 to 0.50 V, 30 mV beyond
the spread below, and the screening rests on the differential readings (within 5 mV of 95 mV for
q0 - q2 and of -57 mV for q1 - q3), the drift of each held level and the all-off drop. Both
planted defects fail on these readings whatever the level window. At ss_cold the open switch
reads a q0 - q2 difference of -336 mV and a drift of 70 mV in its held state, and the weak
follower reads 13 mV for q0 - q2 against 95 mV.

| Corner | Netlist | Least level (V) | Greatest level (V) | q0 - q2 (mV) | q1 - q3 (mV) | All-off drop (mV) | Greatest drift (mV) | failures |
|---|---|---|---|---|---|---|---|---|
| tt (locked) | extracted | 0.331 | 0.380 | 96.8 | -58.1 | 71.3 | 0.64 | 0 |
| ss_cold (locked) | extracted | 0.339 | 0.386 | 94.1 | -56.5 | 62.9 | 0.83 | 0 |
| ss_hot (locked) | extracted | 0.372 | 0.418 | 92.6 | -55.6 | 62.2 | 1.01 | 0 |
| ff_hot (locked) | extracted | 0.311 | 0.359 | 97.3 | -58.4 | 80.6 | 0.54 | 0 |
| ss_cold_rlow | schematic | 0.252 | 0.299 | 95.5 | -57.3 | 80.1 | 0.48 | 0 |
| ss_hot_rlow | schematic | 0.277 | 0.324 | 94.5 | -56.7 | 79.5 | 0.63 | 0 |
| ff_hot_rhigh | schematic | 0.418 | 0.467 | 97.5 | -58.5 | 64.7 | 0.84 | 0 |
| tt_rhigh | schematic | 0.378 | 0.426 | 96.6 | -58.0 | 64.2 | 0.77 | 0 |
| tt_rlow | schematic | 0.281 | 0.329 | 96.9 | -58.1 | 80.8 | 0.46 | 0 |

The locked corners come from `signoff sim signoff/recqmod.toml dctest --corner NAME` and the
crossings from `signoff sim signoff/crossed.toml dctest --corner NAME`, each at the 1 ns time
step. Every reading at 1 ns agrees with a run at 0.2 ns to 0.01 mV at tt and ss_cold.

## Bias loop

benches/bias_block.sp runs bias_gen with its real loads: the four follower sinks on NBIAS (the
followers fed from VCMBB through the 3 kohm sources and the filters, with their well diodes
outside follower_quad), gm_cascode on VGM and VCAS, rf_tank and power_det. The RF nodes are held
at 0.35 V through 25 ohm with every LO phase low, so the switches stay open. The supply ramps in
5 ns with IREF, and IREF steps from 10 to 10.5 uA at 800 ns with a 2 ns edge. A start-up time is
the last exit from 1% of the node's final level, counted from the start of the ramp. Settling
after the step is the last exit from a band of 1% of the step, counted from the start of the IREF
edge, and overshoot is the largest excursion past the new level in percent of the step. The bench
fails a run when VGM or NBIAS moves by more than 1% of its step between 700 and 800 ns, because
the step would then read the start-up.

The RF nodes are held because the IREF step also moves VCMBB by about 20 mV. With one switch
pair on, as the bench had it before, the follower outputs carried that step through the 16 pF
coupling capacitors onto VGM, whose own step is only 1 to 2 mV. The overshoot then read 92 to
145%, which was VCMBB's step and not the replica loop, and a loop that rang at half its step
would have passed the old 150% limit. With the RF nodes held, VGM answers the step without
overshoot at every corner, and bias_vgm_step_overshoot is held at 10% like NBIAS's.

The follower level is the mean of the four outputs with the switches open. The PGM drop is
the supply less VCAS, across the pMOS source of the transconductor replica.

| Corner | VGM (V) | VGM, VCAS, NBIAS start-up (ns) | VGM step (mV) | VGM overshoot (%) | VGM settling (ns) | NBIAS step (mV) | NBIAS overshoot (%) | NBIAS settling (ns) | Pair current (mA) | Sink current (mA) | Follower level (V) | PGM drop (V) | VCAS over VGM (V) | bench_failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (locked) | 0.709 | 122, 117, 72 | 1.82 | 0.0 | 106 | 5.11 | 3.3 | 69 | 3.06 | 2.50 | 0.367 | 0.487 | 0.600 | 0 |
| ss_cold (locked) | 0.769 | 144, 135, 75 | 1.63 | 0.0 | 120 | 4.86 | 3.4 | 73 | 2.80 | 2.38 | 0.380 | 0.230 | 0.617 | 0 |
| ss_hot (locked) | 0.697 | 142, 130, 77 | 2.03 | 0.0 | 131 | 5.68 | 3.0 | 77 | 2.91 | 2.49 | 0.419 | 0.246 | 0.673 | 0 |
| ff_hot (locked) | 0.649 | 103, 99, 71 | 1.63 | 0.0 | 91 | 5.28 | 2.9 | 66 | 3.31 | 2.59 | 0.345 | 0.768 | 0.560 | 0 |
| tt (locked, extracted) | 0.709 | 122, 117, 74 | 1.82 | 0.0 | 106 | 5.11 | 4.0 | 73 | 3.06 | 2.50 | 0.367 | 0.487 | 0.600 | 0 |
| ss_cold (locked, extracted) | 0.769 | 144, 135, 77 | 1.63 | 0.0 | 120 | 4.86 | 4.1 | 78 | 2.80 | 2.38 | 0.380 | 0.230 | 0.617 | 0 |
| ss_hot (locked, extracted) | 0.697 | 142, 130, 79 | 2.03 | 0.0 | 131 | 5.68 | 3.7 | 82 | 2.91 | 2.49 | 0.419 | 0.246 | 0.673 | 0 |
| ff_hot (locked, extracted) | 0.649 | 103, 99, 73 | 1.63 | 0.0 | 91 | 5.28 | 3.5 | 70 | 3.31 | 2.59 | 0.345 | 0.768 | 0.560 | 0 |
| ss_cold_hv | 0.773 | 139, 133, 73 | 1.93 | 0.0 | 118 | 5.15 | 3.7 | 72 | 3.06 | 2.55 | 0.408 | 0.534 | 0.670 | 0 |
| ff_hot_lv | 0.647 | 107, 103, 72 | 1.56 | 0.0 | 94 | 5.12 | 2.8 | 66 | 3.09 | 2.46 | 0.325 | 0.442 | 0.528 | 0 |
| ff_cold_hv | 0.715 | 101, 100, 67 | 0.97 | 0.0 | 76 | 4.54 | 3.4 | 62 | 3.20 | 2.50 | 0.316 | 0.745 | 0.517 | 0 |
| ss_cold_rlow | 0.774 | 112, 112, 70 | 1.75 | 0.0 | 85 | 4.32 | 2.9 | 62 | 2.89 | 2.34 | 0.289 | 0.366 | 0.477 | 0 |
| ss_hot_rlow | 0.702 | 110, 108, 72 | 2.27 | 0.0 | 93 | 5.10 | 2.5 | 65 | 3.01 | 2.45 | 0.319 | 0.394 | 0.521 | 0 |
| ff_hot_rhigh | 0.638 | 134, 122, 76 | 1.68 | 0.0 | 129 | 5.90 | 3.6 | 77 | 3.25 | 2.64 | 0.453 | 0.606 | 0.733 | 0 |
| tt_rhigh | 0.706 | 139, 129, 75 | 1.79 | 0.0 | 125 | 5.39 | 3.6 | 75 | 3.02 | 2.52 | 0.415 | 0.415 | 0.675 | 0 |
| tt_rlow | 0.713 | 107, 105, 70 | 1.85 | 0.0 | 88 | 4.82 | 3.0 | 63 | 3.10 | 2.48 | 0.316 | 0.566 | 0.518 | 0 |
| sf_cold_lv | 0.705 | 122, 117, 71 | 1.58 | 0.0 | 102 | 4.55 | 3.4 | 67 | 2.91 | 2.40 | 0.339 | 0.349 | 0.563 | 0 |
| sf_cold_hv | 0.707 | 117, 112, 70 | 1.72 | 0.0 | 99 | 4.87 | 3.6 | 67 | 3.17 | 2.57 | 0.366 | 0.661 | 0.608 | 0 |
| sf_hot_lv | 0.625 | 119, 111, 74 | 2.12 | 0.0 | 112 | 5.38 | 3.0 | 71 | 3.04 | 2.51 | 0.375 | 0.375 | 0.616 | 0 |
| sf_hot_hv | 0.629 | 116, 108, 74 | 2.30 | 0.0 | 110 | 5.63 | 3.1 | 71 | 3.27 | 2.65 | 0.400 | 0.692 | 0.656 | 0 |
| fs_cold_lv | 0.785 | 130, 126, 73 | 1.33 | 0.0 | 101 | 4.65 | 3.3 | 68 | 2.82 | 2.33 | 0.338 | 0.287 | 0.545 | 0 |
| fs_cold_hv | 0.787 | 125, 122, 71 | 1.46 | 0.0 | 99 | 4.84 | 3.5 | 67 | 3.06 | 2.48 | 0.362 | 0.604 | 0.586 | 0 |
| fs_hot_lv | 0.706 | 127, 121, 74 | 1.86 | 0.0 | 113 | 5.42 | 2.9 | 71 | 2.95 | 2.45 | 0.373 | 0.313 | 0.597 | 0 |
| fs_hot_hv | 0.709 | 124, 118, 74 | 2.03 | 0.0 | 110 | 5.60 | 3.1 | 71 | 3.17 | 2.58 | 0.396 | 0.631 | 0.636 | 0 |

Every run passed its own checks. The rows come from one run of the twenty corners in
signoff/crossed.toml, on the schematics, one run after another (about 5 s each). The rows marked
extracted come from signoff/recqmod.toml at the locked corners, which simulates the extraction of
follower_quad and mixer_switches (21 to 27 s each). On the extraction NBIAS starts, overshoots
and settles a little later (up to 4.1% and 82 ns). VGM settles within 131 ns of the edge
(ss_hot) and NBIAS within 82 ns. VGM's start-up in this bench is up to 144 ns (ss_cold), against
121 ns when the bench held one switch pair on. The chain's own start-up rows are measured in the
chain, with the switches running.

The transconductor current that bias_gen sets runs from 2.80 mA at ss_cold to 3.31 mA at ff_hot,
a wider spread than the rf_block replica (3.14 to 3.22 mA), which is fed from an ideal current.
The PGM drop is least at ss_cold (0.230 V, against a Vdsat of 0.12 V from an operating point of
the same bench), and VCAS sits 0.477 V (ss_cold_rlow) to 0.733 V (ff_hot_rhigh) over VGM.
