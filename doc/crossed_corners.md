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
LO crossing in CI.

## Corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 | -20 | high | all |
| ff_hot_lv | ff | 1.62 | 85 | low | all |
| ff_cold_hv | ff | 1.98 | -20 | low | all |
| ss_cold_rlow | ss | 1.62 | -20 | low | bb_block, rf_block, bias_block |
| ss_hot_rlow | ss | 1.62 | 85 | low | bb_block, rf_block, bias_block |
| ff_hot_rhigh | ff | 1.98 | 85 | high | bb_block, rf_block, bias_block |
| tt_rhigh | tt | 1.8 | 27 | high | bb_block, rf_block, bias_block |
| tt_rlow | tt | 1.8 | 27 | low | bb_block, rf_block, bias_block |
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

## Bias loop

benches/bias_block.sp runs bias_gen with its real loads: the four follower sinks on NBIAS (the
followers fed from VCMBB through the 3 kohm sources and the filters, with their well diodes
outside follower_quad), gm_cascode on VGM and VCAS with its RF nodes on the I follower outputs
through one switch pair held on, rf_tank and power_det. The supply ramps in 5 ns with IREF, and
IREF steps from 10 to 10.5 uA at 800 ns with a 2 ns edge. A start-up time is the last exit from
1% of the node's final level, counted from the start of the ramp. Settling after the step is the
last exit from a band of 1% of the step, counted from the start of the IREF edge, and overshoot
is the largest excursion past the new level in percent of the step. The bench fails a run when
VGM or NBIAS moves by more than 1% of its step between 700 and 800 ns, because the step would
then read the start-up.

| Corner | VGM (V) | VGM, VCAS, NBIAS start-up (ns) | VGM step (mV) | VGM overshoot (%) | VGM settling (ns) | NBIAS step (mV) | NBIAS overshoot (%) | NBIAS settling (ns) | Pair current (mA) | Sink current (mA) | bench_failures |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (locked) | 0.709 | 98, 102, 71 | 1.82 | 92 | 195 | 5.11 | 3.2 | 69 | 3.06 | 2.50 | 0 |
| ss_cold (locked) | 0.769 | 121, 121, 74 | 1.63 | 101 | 228 | 4.86 | 3.2 | 73 | 2.80 | 2.38 | 0 |
| ss_hot (locked) | 0.697 | 100, 106, 76 | 2.03 | 92 | 237 | 5.68 | 2.9 | 77 | 2.91 | 2.49 | 0 |
| ff_hot (locked) | 0.649 | 79, 86, 70 | 1.63 | 103 | 171 | 5.28 | 2.9 | 66 | 3.31 | 2.59 | 0 |
| ss_cold_hv | 0.773 | 110, 114, 72 | 1.93 | 91 | 222 | 5.15 | 3.6 | 72 | 3.06 | 2.55 | 0 |
| ff_hot_lv | 0.647 | 85, 91, 71 | 1.56 | 102 | 174 | 5.12 | 2.8 | 67 | 3.09 | 2.46 | 0 |
| ff_cold_hv | 0.715 | 90, 95, 67 | 0.97 | 145 | 166 | 4.54 | 3.3 | 62 | 3.20 | 2.50 | 0 |
| ss_cold_rlow | 0.774 | 109, 111, 69 | 1.75 | 70 | 153 | 4.32 | 2.8 | 62 | 2.89 | 2.34 | 0 |
| ss_hot_rlow | 0.702 | 96, 99, 71 | 2.27 | 60 | 159 | 5.10 | 2.5 | 66 | 3.01 | 2.45 | 0 |
| ff_hot_rhigh | 0.638 | 80, 92, 76 | 1.68 | 130 | 251 | 5.90 | 3.5 | 78 | 3.25 | 2.64 | 0 |
| tt_rhigh | 0.706 | 99, 106, 74 | 1.79 | 106 | 235 | 5.39 | 3.5 | 75 | 3.02 | 2.52 | 0 |
| tt_rlow | 0.713 | 95, 98, 69 | 1.85 | 77 | 159 | 4.82 | 2.9 | 64 | 3.10 | 2.48 | 0 |
| sf_cold_lv | 0.705 | 104, 107, 71 | 1.58 | 93 | 191 | 4.55 | 3.2 | 67 | 2.91 | 2.40 | 0 |
| sf_cold_hv | 0.707 | 94, 99, 69 | 1.72 | 93 | 188 | 4.87 | 3.5 | 67 | 3.17 | 2.57 | 0 |
| sf_hot_lv | 0.625 | 85, 93, 73 | 2.12 | 79 | 198 | 5.38 | 2.9 | 71 | 3.04 | 2.51 | 0 |
| sf_hot_hv | 0.629 | 78, 88, 73 | 2.30 | 77 | 195 | 5.63 | 3.1 | 71 | 3.27 | 2.65 | 0 |
| fs_cold_lv | 0.785 | 118, 119, 72 | 1.33 | 117 | 198 | 4.65 | 3.2 | 68 | 2.82 | 2.33 | 0 |
| fs_cold_hv | 0.787 | 109, 111, 70 | 1.46 | 111 | 194 | 4.84 | 3.5 | 67 | 3.06 | 2.48 | 0 |
| fs_hot_lv | 0.706 | 99, 104, 73 | 1.86 | 94 | 204 | 5.42 | 2.8 | 72 | 2.95 | 2.45 | 0 |
| fs_hot_hv | 0.709 | 92, 98, 73 | 2.03 | 90 | 200 | 5.60 | 3.0 | 71 | 3.17 | 2.58 | 0 |

The loop starts within 121 ns at every corner, slowest at ss_cold. At tt NBIAS rises past its
final level under the start-up kick and settles from above, and it overshoots its step by about
3% at every corner. These runs were made again after the cascode change, in one run of the
twenty corners. The VGM overshoot is not ringing.
The IREF step moves VCMBB by about 20 mV, the follower outputs and the RF nodes follow through
the baseband filters, and the 16 pF coupling capacitors carry that onto the gates and VGM, which
moves by only 2 mV itself. In a variant of the bench with the RF nodes held at 0.35 V through
25 ohm instead (run once on the circuits before the cascode change, not committed), VGM showed no overshoot and settled in 88 to 125 ns (tt, ss_cold, ff_hot and ff_hot_rhigh).

The transconductor current that bias_gen sets runs from 2.80 mA at ss_cold to 3.31 mA at ff_hot,
a wider spread than the rf_block replica (3.14 to 3.22 mA), which is fed from an ideal current.
The VGM overshoot peaks at 145% at ff_cold_hv, where VGM's own step is least (0.97 mV).
