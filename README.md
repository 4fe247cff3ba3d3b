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
commit 973583b with an empty HOME, on 8 cores; the run of 6736654 gave every row the same figure. The chain, noise, model and mismatch benches simulate the
folded extraction of follower_quad and mixer_switches with the other nine blocks as schematics
(signoff's table calls these runs "on the schematic"); the LO, RF and bias block rows hold
schematic cells with the neighbours their benches give them.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| Single sideband (function) | at least 30 dB | 56.9 | 53.9 | 54.9 | 59.9 | chain |
| Image rejection | at least 30 dBc | 68.1 | 61.6 | 61.7 | 74.6 | chain |
| Wanted sideband | at least -10 dBm | -6.51 | -7.46 | -8.66 | -6.89 | chain |
| Counter-IM3 | at most -40 dBc | -56.9 | -53.9 | -54.9 | -59.9 | chain |
| Detector step, settled readings | at least 50 mV | 251 | 253 | 151 | 178 | chain |
| LO start-up | at most 20 ns | 0.77 | 0.92 | 0.92 | 0.71 | chain |
| Supply power | at most 40 mW | 39.13 | | | | chain |
| Model against transistors, wanted power | at most 1 dB | 0.14 | 0.08 | 0.19 | 0.16 | model |
| Output noise at f_LO +/- 31 MHz | at most -150 dBc/Hz | -147.85 (unmet, out of reach) | | | | noise |

| Mismatch row, 30 samples at ss_cold | Limit | Worst | Sample | Run |
|---|---|---|---|---|
| LO quadrature skew | at most 2.5 deg | 0.92 deg | 10 | mismatch |
| I/Q path gain mismatch | at most 4% | 1.89% | 10 | mismatch |
| Follower pair offset | at most 2.5 mV | 0.71 mV | 23 | mismatch |
| Image rejection | at least 30 dBc | 40.4 dBc | 10 | mismatch |
| LO leakage | at most -30 dBc | -43.5 dBc | 23 | mismatch |

| Row of the project's own | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| Window drift, 40 ns earlier | at most 0.05 dB | 0.0011 | 0.0017 | 0.0021 | 0.0005 | chain |
| NBIAS, VGM, VCAS start-up, latest | at most 150 ns | 102 | 121 | 106 | 85 | chain |
| VDET drift in the muted reading | at most 2 mV | 0.05 | 0.99 | 0.12 | 0.08 | chain |
| VDET drift in the full reading | at most 2 mV | 0.22 | 0.84 | 0.34 | 0.18 | chain |
| LO gap at the switch turn-on, in the chain | at least 0 deg | 7.25 | 20.79 | 15.23 | 1.68 | chain |
| Duty at the switch turn-on (printed) | | 22.98% | 19.22% | 20.76% | 24.52% | chain |
| In-chain follower gain (printed) | | 0.921 | 0.929 | 0.917 | 0.912 | chain |
| RF-node ratio to the filter output (printed) | | 0.766 | 0.751 | 0.729 | 0.758 | chain |
| Model counter-IM3 against the chain | at most 3 dB | 4.89 (unmet) | 1.23 | 3.94 (unmet) | 5.92 (unmet) | model |
| Model image rejection, nominal circuit | at least 30 dBc | 49.7 | 52.4 | 54.9 | 54.2 | mismatch |
| DC test readings outside the windows | 0 | 0 | 0 | 0 | 0 | dctest |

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

Seven planted faults are caught: three circuit faults (lo_gate, power_det, and a filter wire load
caught on the model's image rejection), the layout fault of mixer_switches (LVS), the logic fault
(sequencer testbench), and the DC test's open switch and weak follower (signoff/dctest.toml).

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
signoff/recqmod.toml on all but two cores beside the other four configurations (crossed, dctest,
follower_quad, mixer_switches), which run one after another on two; under four cores every
configuration runs in turn on all of them. .ci/run prints its own wall time and the user and
system time of everything it started.

| Stage, CI run of 973583b on 8 cores | Wall time |
|---|---|
| pip and tool check | 3 s |
| Unit tests (pytest, 308 tests) | under 30 s |
| Layouts (make layout) | about 20 s |
| signoff/crossed.toml, second lane | 300 s |
| signoff/dctest.toml, second lane, with its two layout faults | 281 s |
| signoff/follower_quad.toml and signoff/mixer_switches.toml, second lane | 59 s and 15 s |
| signoff/recqmod.toml, first lane on six cores | 1235 s |
| Whole of .ci/run | 1275 s (21.2 minutes), 129.3 core-minutes of user and system time |

This run was made as `git clone -q . ../ci-clone && cd ../ci-clone && HOME=$(mktemp -d) bash
.ci/run`, with shared/ beside the clone. The budget is 150 core-minutes and 30 minutes on 8 cores,
and no single simulation run over 10 CPU-minutes. Earlier clean runs of the same benches took
1344 s and 127.1 core-minutes (6736654) and 1505 s and 149.2 core-minutes (5d1adea), and of
447ae63 (lo_block at a 10 ps cap) 1457 s and 132.0, so the CPU of identical work moves by up to
17% from run to run on this machine. The table below gives each bench's runs in the run of
973583b, with the CPU of one run as /proc showed it, sampled once a second while CI ran; the
samples add up to 123.1 of the 129.3 core-minutes, and the rest is the flow bench (which runs in the
OpenROAD flow's own folder), the sequencer bench, pytest and processes shorter than a second
(follower_block and switch_block take under a second a run). The model bench at one corner runs
five ngspice runs, at most two at once; together they took up to 642 CPU-s a corner in the run of
447ae63. On 2 cores the same work would take about 65 to 75 minutes of simulation in turn; that
was not run here.

| Bench in CI | Runs | CPU of one run (s) | Core-minutes |
|---|---|---|---|
| mismatch | 34 | 59 to 80 | 39.7 |
| model | 4 | 471 to 587 | 35.0 |
| chain | 4 | 274 to 326 | 20.2 |
| lo_block (crossed) | 11 | 34 to 44 | 7.4 |
| lo_clock | 4 | 42 to 53 | 3.2 |
| mismatch (fault filter_wire_load_unit) | 4 | 42 to 50 | 3.1 |
| dctest (fault dctest_weak_follower) | 4 | 39 to 40 | 2.6 |
| lo_block | 4 | 28 to 37 | 2.3 |
| lo_block (fault lo90_end_pmos_narrow) | 4 | 26 to 28 | 1.8 |
| noise | 1 | 85 | 1.4 |
| dctest (fault dctest_open_switch) | 4 | 16 to 17 | 1.1 |
| rf_block | 8 | 6 to 9 | 1.0 |
| dctest (crossed) | 5 | 8 to 11 | 0.8 |
| dctest | 4 | 8 to 9 | 0.6 |
| rf_block (fault detector_load_short) | 4 | 6 to 7 | 0.4 |
| bias_block | 2 | 1 | 0.0 |
| signoff extraction, DRC and LVS (Magic, KLayout, netgen) | | | 2.4 |

The side-by-side record of each step control against its reference setting is in
doc/step_accuracy.md.

Other targets: `make layout` draws and extracts the two drawn cells into build/layout/, `make
blocks` runs the block benches at every corner, `make corners` runs the chain at every corner,
`make crossed` runs the block benches and the DC test at the crossed corners of
signoff/crossed.toml, `make accuracy` runs the chain and the model bench at tt and ss_hot and the
first mismatch samples at ss_cold with the step control of CI beside the finer reference setting
(doc/step_accuracy.md), `make lte` runs a 16-tone LTE-like record through the whole circuit on
transistors at tt and ff_hot (doc/lte_record.md), `make duty` and `make legs` run the chain
against the clock's duty and against the skew between its legs at tt and ss_cold
(doc/clock_duty.md, doc/clock_legs.md), `make mismatch-long` runs the mismatch bench with 100
samples (doc/mismatch_long.md), and `make plots` draws the datasheet plots from a chain run at tt
and the layout pictures. None of these is part of check.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a cell, and the top level recqmod.spice that the decks include |
| rtl/ | The test sequencer in SystemVerilog |
| flow/ | The stock OpenROAD flow's configuration and constraints for the sequencer, and its script |
| layout/ | Magic scripts of the drawn cells, their extraction and the finger fold |
| benches/ | The chain deck, the block decks (LO, clock-absent, baseband, RF, bias), the noise, model, mismatch, LTE and DC test command benches, and the sequencer's testbenches |
| model/ | The behavioural model (model/qmod.py) and the spectrum and LO measurements |
| tests/ | Unit tests of the model and the measurements, their cases and the planted faults |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design failures and plots |

Python needs numpy, scipy, matplotlib and pytest. ngspice 45 (with d_cosim and Icarus's ivlng),
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD-flow-scripts under $FLOW_HOME and the
SKY130 PDK under $PDK_ROOT are used as installed.
