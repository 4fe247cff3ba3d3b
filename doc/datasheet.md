# Recqmod datasheet

Recqmod is a 700 MHz direct-conversion quadrature modulator on SKY130 for an LTE uplink. Each
baseband pair passes a first-order RC filter (res_high_po and cap_mim_m3_1) and an nMOS source
follower in its own p-wells over deep n-well. The followers drive eight 25%-duty nfet_01v8
switches, which sum the four baseband phases onto one differential RF node. A pseudo-differential
cascode transconductor with poly degeneration turns the RF node into current in a lumped tank of
stated Q, MIM DC blocks and a lattice balun take the tank to 50 ohm, and a pMOS squaring pair on
the tank gives VDET. A latch-pair divider and NAND3 gates make the four LO phases from a 1.4 GHz
clock. The followers (follower_quad) and the switches (mixer_switches) are drawn in Magic, and
every figure below simulates their extraction with the other nine blocks as schematics, from the
run named.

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
| Single sideband (function) | at least 30 dB | 58.1 | 53.3 | 53.9 | 59.0 | chain |
| Image rejection | at least 30 dBc | 63.7 | 55.5 | 56.9 | 70.6 | chain |
| Wanted sideband | at least -10 dBm | -6.38 | -7.67 | -8.66 | -6.26 | chain |
| Counter-IM3 | at most -40 dBc | -58.1 | -53.3 | -53.9 | -59.0 | chain |
| LO leakage at RFOUT (no mismatch) | | -75.1 | -76.3 | -73.6 | -72.3 | chain |
| Detector step | at least 50 mV | 425 | 412 | 381 | 395 | chain |
| LO start-up | at most 20 ns | 0.76 | 0.91 | 0.91 | 0.70 | chain |
| Supply power | at most 40 mW | 39.3 | | | | chain |
| Model against transistors | at most 1 dB | 0.09 | 0.00 | 0.06 | 0.12 | model |
| Output noise at f_LO +/- 31 MHz | at most -150 dBc/Hz | -147.8 (unmet) | | | | noise |
| Window drift, 40 ns earlier (own row) | at most 0.05 dB | 0.0005 | 0.0007 | 0.0034 | 0.0002 | chain |
| NBIAS start-up (own row) | at most 150 ns | 74 | 77 | 79 | 73 | chain |
| VGM start-up (own row) | at most 150 ns | 89 | 112 | 93 | 73 | chain |
| VCAS start-up (own row) | at most 150 ns | 90 | 109 | 94 | 75 | chain |
| LO gap at 0.9 V (own row) | at least 0 deg | 5.35 | 15.27 | 10.59 | 1.95 | lo_block |
| Systematic LO width mismatch (own row) | at most 1% | 0.0015 | 0.0017 | 0.0016 | 0.0010 | lo_block |
| Detector step on the RF block (own row) | at least 50 mV | 270 | 311 | 197 | 190 | rf_block |

| Mismatch row, 30 fixed-seed samples at ss_cold | Limit | Mean | Sigma | Worst sample | Run |
|---|---|---|---|---|---|
| LO quadrature skew | at most 2.5 deg | 0.39 deg | 0.25 deg | 0.85 deg | mismatch |
| I/Q path gain mismatch | at most 4% | 0.88% | 0.64% | 2.03% | mismatch |
| Follower pair offset, I and Q | at most 2.5 mV | 0.23 mV | 0.16 mV | 0.70 mV | mismatch |
| Image rejection from the sample's errors | at least 30 dBc | 50.6 dBc | | 39.8 dBc | mismatch |
| LO leakage from the sample's offsets | at most -30 dBc | -51.7 dBc | | -43.5 dBc | mismatch |

Every figure comes from `signoff run` in .ci/run on a clean clone of commit 6d9c709, whose
circuits, layouts and benches are the ones committed here, with the benches named in the last
column. The chain, model, noise and mismatch benches simulate the folded extraction of
follower_quad and mixer_switches (signoff's table calls these runs "on the schematic" because
the other nine blocks are schematics). The lo_block and rf_block rows are on schematic blocks
with ideal stand-ins for their neighbours. The magnitudes of the mismatch offsets and errors are
taken sample by sample, so their means are of the magnitudes. The noise figure is an estimate
from .noise runs combined by the model, because ngspice has no periodic noise analysis. The
noise row is unmet and listed in signoff/pending with its reason. The sequencer, its flow and
the DC test deck are not built yet.

## Noise at tt

The noise bench runs .noise on the baseband path at 31 MHz and on the whole circuit with LO0
held through the test controls at f_LO +/- 31 MHz, and sets both against the model's wanted
sideband (-6.47 dBm at tt, 0.09 dB from the chain). The lower side is the worse. Figures are from
the same sign-off run, extracted core.

| Contributor | dBc/Hz |
|---|---|
| 3 kohm sources and filter resistors | -152.5 |
| Followers and sinks | -151.5 |
| Transconductor | -155.0 |
| Switches | -163.1 |
| Balun and load | -167.3 |
| Tank | -169.8 |
| Total (limit -150) | -147.8 |

## Model against transistors

The model bench takes the baseband roll-off at the tone, each path's response from the source to
the RF-node fundamental (a DC of +/- 60 mV on I, then on Q, with the LO running) and the RF-node
to RFOUT gain with LO0 held, and compares the wanted sideband with the chain deck at the same
corner.

| Corner | Roll-off | Source to RF node, I / Q | RF gain | Model (dBm) | Chain (dBm) |
|---|---|---|---|---|---|
| tt | 0.859 | 0.752 / 0.753 | 1.643 | -6.47 | -6.38 |
| ss_cold | 0.833 | 0.734 / 0.738 | 1.509 | -7.67 | -7.67 |
| ss_hot | 0.832 | 0.716 / 0.719 | 1.372 | -8.73 | -8.66 |
| ff_hot | 0.884 | 0.744 / 0.744 | 1.632 | -6.38 | -6.26 |

Supply power is 39.3 mW at tt, 32.7 mW at ss_cold, 33.8 mW at ss_hot and 47.0 mW at ff_hot
(chain, over the FFT window). The specification holds it at tt only.

## Start-up and bias loop

The chain ramps the supply and IREF in 5 ns, starts the clock at 10 ns, reads the muted detector
at 80 to 100 ns and turns the tone on at 100 ns. The pMOS reference runs six 10 uA units so that
its 2 pF of mirror gates come down in about 20 ns, VCMBB follows, and a weak inverter on NBIAS
drives a follower that charges the 18 pF of sink gates until NBIAS nears its final level, after
which the mirror finishes the charge. Every bias node is within 1% of its final level by 112 ns (VGM at ss_cold), and the wanted sideband
moves by at most 0.0034 dB between the FFT window and one 40 ns earlier.

The bias block bench (bias_gen with the real followers, switches, transconductor, tank and
detector) steps IREF from 10 to 10.5 uA. NBIAS overshoots its step by 4.2% at ss_cold and 3.6% at
ff_hot and settles within 1% in 78 and 70 ns. VGM settles in 218 and 164 ns. Its 78 to 80%
overshoot is VCMBB's own 20 mV step carried through the follower outputs and the 16 pF coupling
capacitors, not ringing: in a variant of the bench with the RF nodes held, run once and not
committed, VGM shows none (doc/crossed_corners.md).

## Drawn core

| Cell | Size | Devices (drawn, after fold) | Extracted capacitance | Own row |
|---|---|---|---|---|
| follower_quad | 212.2 x 94.4 um (20,037 um2) | 884 fingers and strips, 76 | 4,085 fF | follower gain at least 0.97 (0.980 at ff_hot) |
| mixer_switches | 91.5 x 17.7 um (1,619 um2) | 160 fingers, 8 | 359 fF | LO gate loads equal within 1% (0.09%) |

Both pass the kit's KLayout DRC deck and Magic's full rules with no error, and LVS matches
(signoff run of signoff/follower_quad.toml and signoff/mixer_switches.toml in the same CI run;
antenna and density rules were not run). Each follower is two halves of 50 fingers (10 um by
0.5 um) placed P N N P with its partner, every half in its own p-well over one deep n-well with a
shorted dummy at each end. The sinks sit in the same columns as their followers, outside the deep
n-well, with 17 strips of 5.73 um res_high_po a sink. The follower wells (1034.55 um2 and 219.4 um
a follower) are junctions of the top level, because Magic extracts only their linear overlap
(124 fF a follower). The switches sit in one row, P0 N0 N90 P90 P180 N180 N270 P270, with RFP and
RFN between grounded tracks and each LO label at the middle of its own bar. Magic's extraction in
make layout puts about 600 fF on each follower output (124 fF of it the well overlap), 105 fF on each RF node and
30 fF on each LO line, in place of in-cell estimates of 20, 20 and 10 fF; the top-level estimates
between blocks stay. A chain run on the extracted core takes about 5.5 minutes of one core at tt,
against 5 on the schematic.

![follower_quad](layout_follower_quad.png)

![mixer_switches](layout_mixer_switches.png)

## Crossed corners

Every block bench was run once at the crossings that the ranges allow (supply against
temperature, resistors and capacitors against the transistor corner, and sf and fs for the LO).
Nothing stopped working. The LO gap stays positive (least 1.43 deg at fs_hot_hv) and is a row of
signoff/crossed.toml at every LO crossing. The follower DC spans 0.291 to 0.415 V and the sink
keeps 136 mV at an LTE trough at ss_cold_rlow, both listed in signoff/pending. The runs and
their figures are in doc/crossed_corners.md.

## Blocks

The switch resistance and the tank's loaded Q below are from the bb_block and rf_block runs of
the crossed-corner sweep (signoff sim of signoff/crossed.toml on the circuits committed here,
schematic): 10.7 ohm at tt, and a loaded Q of 2.48 to 2.82 at tt with the resistors and
capacitors at either end.

| Cell | Content |
|---|---|
| bb_rcfilter | 0.25 kohm res_high_po (2.85 um wide) and 4.94 pF MIM a side; 9.4 MHz with the 3 kohm source |
| follower_quad | nfet_01v8 followers W = 1000 um, L = 0.5 um, body on source in deep n-well; sinks W = 1000 um, L = 0.5 um with 14 ohm degeneration (17 strips), 2.5 mA each; drawn |
| mixer_switches | eight nfet_01v8 W = 100 um, L = 0.15 um, 10.7 ohm at tt; drawn |
| lo_divider | clock select, two clocked-inverter latches with keepers, master transparent while the clock is low |
| lo_gate | NAND3 and a three-stage buffer a phase, 26/96 um final driver |
| bias_gen | IREF mirrors into a six-unit pMOS reference; replica follower over 15.6 kohm for VCMBB; 1/20 sink replica for NBIAS with a start-up follower; 1/9 half-circuit replica for VGM and VCAS; pMOS diode for VDETB |
| gm_cascode | 16 pF coupling, 1.16 kohm gate bias, 2 x 540 um nfet_01v8 at L = 0.15 um a side with 5 ohm degeneration, 495 um cascodes, 3.2 mA a side |
| rf_tank | 2 x 18.4 nH with the series R for Q = 8, MIM tuning, loaded Q 2.48 to 2.82 |
| rf_balun | 10 pF MIM DC blocks, lattice of 34.8 nH (Q = 8) and 1.47 pF |
| power_det | pMOS squaring pair on 50 fF taps, 16 kohm load, 20 kohm and 1 pF smoothing |
| atb_gate | CMOS pass gates W = 1 um, L = 0.15 um, sized for under 5 fF on each RF node |

## Plots

The spectrum and LO plots are drawn by doc/plots.py from the chain run at tt of the same sign-off
run (extracted core), and the layout pictures by doc/layout_plots.py from the built GDS.

![RFOUT spectrum at tt](rfout_spectrum_tt.png)

![LO phases at tt](lo_phases_tt.png)
