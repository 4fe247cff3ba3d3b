# Recqmod

Recqmod is a direct-conversion quadrature modulator IP on SKY130 for the LTE uplink of a wearable.
It serves two bands, one at a time, selected by the BAND pin: the low band at 700 MHz (RFOUT) and
the mid band from 1710 to 1980 MHz (RFOUTM, LTE bands 1, 2, 3, 4, 25 and 66). Each baseband pair
passes a passive RC filter and a source follower, and the followers drive two quads of 25%-duty
passive switches, one for each band. Each quad drives its own source-degenerated cascode
transconductor on a lumped resonant load, a lumped balun outside the core matches it to 50 ohm,
and a squaring detector on each tank gives the production tester a DC reading at VDET through pass
gates that BAND sets. The low band's LO comes from a latch-pair divider and AND gates clocked at
1.4 GHz, the mid band's from a current-mode divider and clock-gated drivers clocked at 3.42 to
3.96 GHz. In test mode a SystemVerilog sequencer holds each low-band LO phase in turn, so that a DC
tester reading the RF node through the ATB pins finds an open switch or a weak follower. The
technique follows Kihara et al., "A Multiband LTE SAW-Less CMOS Transmitter with
Source-Follower-Driven Passive Mixers, Envelope-Trackable RF-PGAs, and Marchand Baluns",
sections 2.1 and 3.1.

```
                                                 +-> [mixer_switches] -> RFP/RFN -> [gm_cascode] -> [rf_tank] -> [rf_balun] -> RFOUT
 BBIP/BBIN -> [bb_rcfilter] -> [follower_quad] --+          ^                    +-> [atb_gate] -> ATBP/ATBN   +-> [power_det] -+
 BBQP/BBQN -> [bb_rcfilter] -> [follower_quad] --+          |                                                                  +-> [band_ctrl] -> VDET
                                                 +-> [mixer_switches_mid] -> RFMP/RFMN -> [gm_mid] -> [rf_tank_mid] -> [rf_balun_mid] -> RFOUTM
                                                            ^                                        +-> [power_det] -+
 CLKP/CLKN -> [lo_divider] -> I,IB,Q,QB -> [lo_gate] -> LO0 LO90 LO180 LO270          (BAND = 0)
 CLKP/CLKN -> [lo_mid] -> LOM0 LOM90 LOM180 LOM270                                   (BAND = 1)
 IREF -> [bias_gen] -> NBIAS, VCMBB, VGM/VCAS or VGMM/VCASM (by BAND), mid LO reference
 BAND, LOEN, RSTB -> [band_ctrl] -> low-band LOEN and RSTB, mid LO enable, VDET select
 clk, rst_n, start -> [test_sequencer] (rtl/, sky130hd cells) -> TEST, STEP, RSTB, LOEN
```

## Results

Every figure below comes from one complete `signoff run` in .ci/run on a clean sibling clone of
commit b2851f7 with an empty HOME, on 8 cores. The low band's benches run the whole circuit with
the mid band attached and BAND low, and the mid band's with BAND high and a 3.85 GHz clock (f_LO =
1.925 GHz). The whole-circuit benches simulate the folded extraction of follower_quad and
mixer_switches with every other block as a schematic (signoff's table calls these runs "on the
schematic"); no mid-band block is drawn yet. The block rows hold schematic cells with the
neighbours their benches give them.

| Row | Limit | Low tt | Low ss_cold | Low ss_hot | Low ff_hot | Mid tt | Mid ss_cold | Mid ss_hot | Mid ff_hot | Run |
|---|---|---|---|---|---|---|---|---|---|---|
| Single sideband (function) | at least 30 dB | 55.8 | 52.3 | 54.3 | 59.4 | 45.2 | 43.1 | 43.9 | 48.0 | chain, chain_mid |
| Image rejection | at least 30 dBc | 68.9 | 54.5 | 63.9 | 74.5 | 60.2 | 52.1 | 58.4 | 79.3 | chain, chain_mid |
| Wanted sideband | at least -10 dBm | -6.51 | -7.43 | -8.63 | -6.89 | -6.44 | -7.59 | -9.07 | -7.01 | chain, chain_mid |
| Counter-IM3 | at most -40 dBc | -55.8 | -52.3 | -54.3 | -59.4 | -45.2 | -43.1 | -43.9 | -48.0 | chain, chain_mid |
| Detector step, settled readings | at least 50 mV | 250 | 241 | 151 | 178 | 418 | 425 | 244 | 265 | chain, chain_mid |
| LO start-up | at most 20 ns | 0.78 | 0.93 | 0.93 | 0.72 | 0.25 | 0.28 | 0.29 | 0.24 | chain, chain_mid |
| Supply power | at most 40 mW | 39.19 |  |  |  | 39.42 |  |  |  | chain, chain_mid |
| Model against transistors, wanted power | at most 1 dB | 0.13 | 0.10 | 0.20 | 0.16 | 0.02 | 0.15 | 0.00 | 0.07 | model, model_mid |
| Output noise, nearest receive band | at most -150 dBc/Hz | -147.87 |  |  |  | -150.02 |  |  |  | noise, noise_mid |

| Mismatch row, 30 samples at ss_cold | Limit | Low band worst | Sample | Mid band worst | Sample |
|---|---|---|---|---|---|
| LO quadrature skew | at most 2.5 deg | 0.97 | 10 | 1.17 | 5 |
| I/Q path gain mismatch | at most 4% | 1.93 | 10 | 1.68 | 9 |
| Image rejection | at least 30 dBc | 40.2 | 10 | 39.4 | 5 |
| LO leakage | at most -30 dBc | -43.5 | 23 | -43.5 | 23 |
| Follower pair offset | at most 2.5 mV | 0.71 | 23 |  |  |

| Row of the project's own | Limit | Low tt | Low ss_cold | Low ss_hot | Low ff_hot | Mid tt | Mid ss_cold | Mid ss_hot | Mid ff_hot |
|---|---|---|---|---|---|---|---|---|---|
| Window drift, 40 ns earlier | at most 0.05 dB | 0.0011 | 0.0013 | 0.0019 | 0.0005 | 0.0183 | 0.0309 | 0.0166 | 0.0110 |
| Bias start-up, latest | at most 150 ns | 109 | 128 | 121 | 89 | 95 | 110 | 107 | 80 |
| VDET drift in the muted reading | at most 2 mV | 0.21 | 1.06 | 0.49 | 0.06 | 0.01 | 1.63 | 0.78 | 0.15 |
| VDET drift in the full reading | at most 2 mV | 0.15 | 0.20 | 0.30 | 0.24 | 1.70 | 0.97 | 3.31 | 0.84 |
| LO gap at the switch turn-on, in the chain | at least 0 deg | 6.75 | 19.72 | 14.96 | 1.63 | 8.42 | 29.30 | 14.34 | 2.93 |
| Other band's LO held, highest phase | at most 0.3 V |  |  |  |  | 0.0004 | 0.0002 | 0.0003 | 0.0007 |

In the mid band, function_mid (the single sideband at tt) and every mid row at every corner are
met except VDET's drift within the full-scale reading at ss_hot (3.31 mV against 2), which stands
in signoff/pending. The mid noise row is met by 0.02 dB (-150.02 dBc/Hz). lo_mid toggles with a
3.4 to 4.0 GHz clock at every corner and leaves a gap at the switch turn-on at every corner
(doc/datasheet.md, Mid band). A band change with the clock moved at the same instant brings RFOUTM
within 1 dB of its final level 104 ns after BAND rises and RFOUT 73 ns after it falls, with the
other band's output 74 dB or more under the selected one and its LO phases under 0.003 V.

This CI run of b2851f7 ended with SIGNOFF FAIL for signoff/recqmod.toml (the other four
configurations passed), on two items. The mid noise row was met, so its pending row had to go, and
the planted lo_mid fault voided its ss_cold run (no LOM90 pulse) instead of failing a measured row.
Commit c5cd9c1 removes the pending row and plants a milder fault (an 18 um driver, which fails
lo_mid_high at ss_cold with every run measured, in a block run on the schematic). The run took
4014 s and 444.2 core-minutes, against the budget of 30 minutes and 200 core-minutes
(signoff/pending, ci_time).

.ci/run on clean sibling clones of 6dcc974 and dfc9b4f (the circuits of c5cd9c1, with the
extracted capacitors in a fixed order since cb29e9c) exited 0. signoff/recqmod.toml ended SIGNOFF
OPEN with 77 of 80 spec items passed, the three misses on the pending list (output_noise,
model_cim3_agreement and detector_full_settled_mid, 4.81 mV at ss_hot), and every planted fault
caught. The other four configurations passed. Both runs wrote the same figures for every row. The
tables here stay those of b2851f7, whose extraction wrote its capacitors in another order, so its
mid-band figures at ss_hot are a different draw (doc/step_accuracy.md). Both runs are still far
over the budget.

The model's counter-IM3 adds the transconductor's third order, the common-mode remix and the
switched paths' HD3 as phasors, and misses its 3 dB agreement at tt, ss_hot and ff_hot; it stands
in signoff/pending with its figures (doc/design_failures.md). The noise figure is an estimate from
.noise runs combined by the model, because ngspice has no periodic noise analysis. The noise row is
out of reach in this architecture at 1.8 V and 40 mW (doc/output_noise.md and the three attempt
records in doc/noise_attempts/), and signoff prints it as unmet and recorded as out of reach. The
other rows (the LO, clock-absent, RF and bias block rows, the crossed corners, the drawn cells and
the logic) are all met in the same run, and doc/datasheet.md gives the block figures.

The chain reads VDET through a 10 Mohm meter, muted over the 40 ns before the tone starts and
full over the last 80 ns, and prints how far VDET moves within each reading (doc/detector_reading.md).
The LO gap and pulse width are measured where a switch turns on, at the follower level plus a
switch-sized device's Vth at that corner. Two follower gains are quoted: follower_quad's own row
(at least 0.97, with the switches held open, 0.980 at ff_hot) and the chain's in-chain gain with
the switched RF node on the outputs, printed beside the RF-node ratio (the wanted tone at the RF
node over the filter output).

Eight planted faults are caught: four circuit faults (lo_gate, power_det, a filter wire load
caught on the model's image rejection, and a narrow LOM90 driver in lo_mid caught on its block
bench), the layout fault of mixer_switches (LVS), the logic fault (sequencer testbench), and the
DC test's open switch and weak follower (signoff/dctest.toml).

## Use

Two commands set up and check the project on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | The layouts, then the chain transient at the typical corner, printing its figures |
| `make check` | The unit tests, the layouts, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool that the project needs, installed on the machine. It judges the benches
against the locked limits in signoff/recqmod.limits.toml. Only SIGNOFF PASS is signed off. What
is not met or not built yet is listed, with its reason, in signoff/pending, which CI prints.

`make check` sizes its lanes from the cores that nproc reports. From four cores up it runs
signoff/recqmod.toml on all of them beside the other four configurations (crossed, dctest,
follower_quad, mixer_switches), which run one after another on two more, so that no core stands
idle once the second lane ends; under four cores every configuration runs in turn on all of them. .ci/run prints its own wall time and the user and
system time of everything it started.

| Stage, on 8 cores | CI run of b2851f7 | CI run of 6dcc974 | CI run of dfc9b4f |
|---|---|---|---|
| pip and tool check | 4 s | 2 s | 2 s |
| Unit tests (pytest; 377 tests, 378 from cb29e9c) | under 40 s | 16 s | 20 s |
| Layouts (make layout) | about 20 s | not timed | not timed |
| signoff/crossed.toml, second lane | 1049 s | 666 s | 759 s |
| signoff/dctest.toml, second lane, with its two layout faults | 395 s | 287 s | 334 s |
| signoff/follower_quad.toml and signoff/mixer_switches.toml, second lane | 55 s and 21 s | 42 s and 15 s | 51 s and 19 s |
| signoff/recqmod.toml, first lane on all eight cores | 3960 s (exit 1) | 3299 s (exit 0) | 3388 s (exit 0) |
| Whole of .ci/run | 4014 s, 444.2 core-minutes (exit 2) | 3330 s, 377.2 core-minutes (exit 0) | 3426 s, 398.0 core-minutes (exit 0) |

Each run was made as `git clone -q main ci-clone && cd ci-clone && HOME=$(mktemp -d) bash .ci/run`
beside shared/. The budget with the mid band's first cut is 200 core-minutes and 30 minutes on 8
cores, with no single simulation run over 10 CPU-minutes, and every run is far over all three
(signoff/pending, ci_time, which also gives the runs of 16de413 and cb29e9c). The table below
gives each bench's runs in the run of dfc9b4f, with the CPU of one ngspice run as /proc showed it,
sampled once a second while CI ran (for the model benches a run is a corner, with several ngspice
runs). The samples add up to 387.7 of the 398.0 core-minutes; Magic, netgen, KLayout, Icarus and
Python were not sampled. The low band's whole-circuit benches also evaluate the idle mid-band
cells, and every run shared the machine with about ten others. On 2 cores the same work would
take well over three hours; that was not run.

| Bench in CI | Runs | CPU of one run (s) | Core-minutes |
|---|---|---|---|
| mismatch_mid | 30 | 150 to 210 | 90.0 |
| mismatch | 34 | 102 to 141 | 68.3 |
| model | 4 | 883 to 1015 | 64.3 |
| chain_mid | 4 | 617 to 973 | 50.0 |
| chain | 4 | 532 to 592 | 37.7 |
| model_mid | 4 | 315 to 353 | 22.0 |
| lo_block (crossed) | 11 | 58 to 85 | 13.4 |
| lo_clock | 4 | 84 to 107 | 6.3 |
| lo_block | 4 | 74 to 80 | 5.2 |
| mismatch (fault filter_wire_load_unit) | 4 | 62 to 74 | 4.5 |
| noise_mid | 1 | 196 | 3.3 |
| band_change | 1 | 188 | 3.1 |
| dctest (fault dctest_weak_follower) | 4 | 39 to 47 | 2.9 |
| lo_mid_mismatch | 30 | 4 to 9 | 2.8 |
| lo_block (fault lo90_end_pmos_narrow) | 4 | 37 to 46 | 2.7 |
| lo_mid_block | 16 | 5 to 14 | 2.5 |
| noise | 1 | 122 | 2.0 |
| dctest (fault dctest_open_switch) | 4 | 23 to 24 | 1.6 |
| dctest (crossed) | 5 | 14 to 18 | 1.4 |
| rf_block | 8 | 6 to 13 | 1.2 |
| dctest | 4 | 16 to 18 | 1.1 |
| rf_mid_block | 4 | 6 to 7 | 0.4 |
| rf_block (fault detector_load_short) | 4 | 6 | 0.4 |
| lo_mid_block (fault lo_mid_lom90_driver_narrow) | 4 | 5 to 6 | 0.4 |
| bias_block | 2 | 2 to 3 | 0.1 |
| follower_block and switch_block | 5 | under 1 | under 0.1 |

The side-by-side record of each step control against its reference setting is in
doc/step_accuracy.md.

Other targets: `make layout` draws and extracts the two drawn cells into build/layout/ (the
fold writes the extracted capacitors in a fixed order, so every build gives the same netlist), `make
blocks` runs the block benches at every corner, `make corners` runs the chain at every corner,
`make crossed` runs the block benches and the DC test at the crossed corners of
signoff/crossed.toml, `make accuracy` runs the chain and the model bench at tt and ss_hot and the
first mismatch samples at ss_cold with the step control of CI beside the finer reference setting
(doc/step_accuracy.md), `make lte` runs a 16-tone LTE-like record through the whole circuit on
transistors at tt and ff_hot (doc/lte_record.md), `make duty` and `make legs` run the chain
against the clock's duty and against the skew between its legs at tt and ss_cold
(doc/clock_duty.md, doc/clock_legs.md), `make mismatch-long` runs the mismatch bench with 100
samples (doc/mismatch_long.md), `make mid-sweep` runs the mid chain at f_LO of 1750, 1848, 1925
and 1980 MHz at tt and ss_hot and prints its table with `doc/records.py band` (not run yet), and `make plots` draws the datasheet plots from a chain run at tt
and the layout pictures. None of these is part of check.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a cell, and the top level recqmod.spice that the decks include |
| rtl/ | The test sequencer in SystemVerilog |
| flow/ | The stock OpenROAD flow's configuration and constraints for the sequencer, and its script |
| layout/ | Magic scripts of the drawn cells, their extraction and the finger fold |
| benches/ | The chain decks of both bands, the band-change deck, the block decks (LO, mid LO, clock-absent, baseband, RF, mid RF, bias), the noise, model and mismatch command benches of both bands, the LTE and DC test command benches, and the sequencer's testbenches |
| model/ | The behavioural model (model/qmod.py) and the spectrum and LO measurements |
| tests/ | Unit tests of the model and the measurements, their cases and the planted faults |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design failures and plots |

Python needs numpy, scipy, matplotlib and pytest. ngspice 45 (with d_cosim and Icarus's ivlng),
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD-flow-scripts under $FLOW_HOME and the
SKY130 PDK under $PDK_ROOT are used as installed.
