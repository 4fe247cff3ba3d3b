# Recqmod datasheet

Recqmod is a 700 MHz direct-conversion quadrature modulator on SKY130 for an LTE uplink. Each
baseband pair passes a first-order RC filter (res_high_po and cap_mim_m3_1) and an nMOS source
follower in its own p-well over deep n-well. The followers drive eight 25%-duty nfet_01v8
switches, which sum the four baseband phases onto one differential RF node. A pseudo-differential
cascode transconductor with poly degeneration turns the RF node into current in a lumped tank of
stated Q, MIM DC blocks and a lattice balun take the tank to 50 ohm, and a pMOS squaring pair on
the tank gives VDET. A latch-pair divider and NAND3 gates make the four LO phases from a 1.4 GHz
clock. Every figure below is from the schematic (no block is drawn yet), from the run named.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock | 1.4 GHz differential CMOS, 50% duty, through 50 ohm, 40 ps edges |
| Baseband | 0.1 V rms differential a pair through 3 kohm a side, on VCMBB |
| Reference | 10 uA into IREF |
| Load | 50 ohm at RFOUT |

## Ports

| Port | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| BBIP, BBIN, BBQP, BBQN | in | Baseband pairs; Q lags I by 90 deg for the upper sideband |
| VCMBB | out | Common mode for the driving filter, one follower Vgs above 0.35 V |
| IREF | in | 10 uA reference current |
| CLKP, CLKN | in | 1.4 GHz clock |
| RFOUT | out | RF into 50 ohm, 0 V DC |
| VDET | out | Detector DC output, rises with RF swing |
| TEST, STEP, RSTB, LOEN | in | Test controls: TEST selects STEP as the divider clock and enables the ATB; RSTB low sets (I, Q) = (1, 0); LOEN low forces every LO phase low. Normal mode is TEST = 0, RSTB = 1, LOEN = 1 |
| ATBP, ATBN | out | RF node through pass gates while TEST is high |

## Results

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| Single sideband (function) | at least 30 dB | 55.9 | 41.2 | 53.9 | 60.9 | chain |
| Image rejection | at least 30 dBc | 62.2 | 48.2 | 59.4 | 68.2 | chain |
| Wanted sideband | at least -10 dBm | -7.09 | -8.64 | -9.53 | -6.75 | chain |
| Counter-IM3 | at most -40 dBc | -56.9 | -48.2 | -53.9 | -60.9 | chain |
| Detector step | at least 50 mV | 385 | 364 | 360 | 377 | chain |
| LO start-up | at most 20 ns | 0.76 | 0.91 | 0.91 | 0.70 | chain |
| Supply power | at most 40 mW | 39.2 | | | | chain |
| Model against transistors | at most 1 dB | 0.01 | 0.24 | 0.03 | 0.06 | model |
| Output noise at f_LO +/- 31 MHz | at most -150 dBc/Hz | -147.7 (unmet) | | | | noise |

| Mismatch row, 30 fixed-seed samples at ss_cold | Limit | Worst sample | Run |
|---|---|---|---|
| LO quadrature skew | at most 2.5 deg | 0.89 deg | mismatch |
| I/Q path gain mismatch | at most 4% | 2.66% | mismatch |
| Follower pair offset | at most 2.5 mV | 0.72 mV | mismatch |
| Image rejection from the sample's errors | at least 30 dBc | 37.6 dBc | mismatch |
| LO leakage from the sample's offsets | at most -30 dBc | -42.1 dBc | mismatch |

Every figure is from the schematic (no block is drawn or extracted yet), in `signoff run` on
commit 0172777, whose circuits and benches are the ones committed here, with the benches named in
the last column. The noise
figure is an estimate from .noise runs combined by the model, because ngspice has no periodic
noise analysis. The image rejection row asks for the extracted core; it is met on the schematic
and stays open until follower_quad and mixer_switches are drawn. The noise row is unmet and
listed in signoff/pending with its reason. The sequencer, its flow and the DC test deck are not
built yet.

## Noise at tt

The noise bench runs .noise on the baseband path at 31 MHz and on the whole circuit with LO0
held through the test controls at f_LO +/- 31 MHz, and sets both against the model's wanted
sideband (-7.10 dBm at tt, 0.01 dB from the chain). The lower side is the worse. Figures are
from the same sign-off run, schematic.

| Contributor | dBc/Hz |
|---|---|
| 3 kohm sources and filter resistors | -153.8 |
| Followers and sinks | -150.9 |
| Transconductor | -154.4 |
| Switches | -162.0 |
| Balun and load | -166.7 |
| Tank | -169.1 |
| Total (limit -150) | -147.7 |

## Model against transistors

The model bench takes the baseband roll-off at the tone, each path's response from the source to
the RF-node fundamental (a DC of +/- 60 mV on I, then on Q, with the LO running) and the RF-node
to RFOUT gain with LO0 held, and compares the wanted sideband with the chain deck at the same
corner.

| Corner | Roll-off | Source to RF node, I / Q | RF gain | Model (dBm) | Chain (dBm) |
|---|---|---|---|---|---|
| tt | 0.770 | 0.774 / 0.775 | 1.654 | -7.10 | -7.09 |
| ss_cold | 0.731 | 0.763 / 0.767 | 1.521 | -8.40 | -8.64 |
| ss_hot | 0.728 | 0.741 / 0.745 | 1.385 | -9.50 | -9.53 |
| ff_hot | 0.809 | 0.766 / 0.767 | 1.646 | -6.81 | -6.75 |

Supply power is 39.2 mW at tt, 32.5 mW at ss_cold, 33.8 mW at ss_hot and 47.0 mW at ff_hot
(chain, over the FFT window). The specification holds it at tt only.

## Blocks

The resistances, tank Q and ATB load below are from the block benches (make blocks, schematic).

| Cell | Content |
|---|---|
| bb_rcfilter | 507 ohm res_high_po (2.85 um wide) and 6.6 pF MIM a side; 6.6 MHz with the 3 kohm source |
| follower_quad | nfet_01v8 followers W = 1000 um, L = 0.5 um, body on source in deep n-well; sinks W = 1000 um, L = 0.5 um with 14 ohm degeneration, 2.5 mA each |
| mixer_switches | eight nfet_01v8 W = 100 um, L = 0.15 um, 10.7 ohm at tt |
| lo_divider | clock select, two clocked-inverter latches with keepers, master transparent while the clock is low |
| lo_gate | NAND3 and a three-stage buffer a phase, 26/96 um final driver |
| bias_gen | IREF mirrors; replica follower over 15.6 kohm for VCMBB; 1/20 sink replica for NBIAS; 1/9 half-circuit replica for VGM and VCAS; pMOS diode for VDETB |
| gm_cascode | 16 pF coupling, 2 kohm gate bias, 2 x 540 um nfet_01v8 at L = 0.15 um a side with 5 ohm degeneration, 495 um cascodes, 3.2 mA a side |
| rf_tank | 2 x 18.4 nH with the series R for Q = 8, MIM tuning, loaded Q 2.5 to 2.8 |
| rf_balun | 10 pF MIM DC blocks, lattice of 34.8 nH (Q = 8) and 1.47 pF |
| power_det | pMOS squaring pair on 50 fF taps, 16 kohm load, 20 kohm and 1 pF smoothing |
| atb_gate | CMOS pass gates W = 1 um, 1 fF on each RF node when off |

## Plots

The plots are drawn by doc/plots.py from the chain run at tt of the sign-off run.

![RFOUT spectrum at tt](rfout_spectrum_tt.png)

![LO phases at tt](lo_phases_tt.png)
