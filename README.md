# Recqmod

Recqmod is a 700 MHz direct-conversion quadrature modulator IP on SKY130 for the LTE uplink
of a wearable. It takes I and Q baseband through a passive RC filter and source followers into
25%-duty passive switches, which drive a source-degenerated cascode transconductor on a lumped
resonant load. A lumped balun outside the core matches it to 50 ohm, and a squaring detector
gives the production tester a DC reading. The LO comes from a latch-pair divider and AND gates
clocked at 1.4 GHz. In test mode a SystemVerilog sequencer holds each LO phase in turn, so that a
DC tester reading the RF node through the ATB pins finds an open switch or a weak follower. The technique follows Kihara et al., "A Multiband LTE SAW-Less CMOS
Transmitter with Source-Follower-Driven Passive Mixers, Envelope-Trackable RF-PGAs, and Marchand
Baluns", section 3.1.

```
 BBIP/BBIN -> [bb_rcfilter] -> [follower_quad] --+        +-> [gm_cascode] -> [rf_tank] -> [rf_balun] -> RFOUT
 BBQP/BBQN -> [bb_rcfilter] -> [follower_quad] --+-> [mixer_switches]            |
                                                 |      ^   RFP/RFN               +-> [power_det] -> VDET
 IREF -> [bias_gen] -> NBIAS, VCMBB, VGM, VCAS   |      |   +-> [atb_gate] -> ATBP/ATBN (TEST only)
 CLKP/CLKN -> [lo_divider] -> I,IB,Q,QB -> [lo_gate] -> LO0 LO90 LO180 LO270
 clk, rst_n, start -> [test_sequencer] (rtl/, sky130hd cells) -> TEST, STEP, RSTB, LOEN
```

## Results

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| Single sideband (function) | at least 30 dB | 57.3 | 52.7 | 53.9 | 59.3 | chain |
| Image rejection | at least 30 dBc | 69.1 | 61.8 | 62.4 | 75.0 | chain |
| Wanted sideband | at least -10 dBm | -6.50 | -7.44 | -8.64 | -6.90 | chain |
| Counter-IM3 | at most -40 dBc | -57.3 | -52.7 | -53.9 | -59.3 | chain |
| Detector step, settled readings | at least 50 mV | 251 | 254 | 152 | 177 | chain |
| LO start-up | at most 20 ns | 0.77 | 0.92 | 0.92 | 0.70 | chain |
| Supply power | at most 40 mW | 39.10 | | | | chain |
| Output noise at f_LO +/- 31 MHz | at most -150 dBc/Hz | -147.9 (unmet) | | | | noise |

| Row of the project's own | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| Window drift, 40 ns earlier | at most 0.05 dB | 0.0011 | 0.0017 | 0.0021 | 0.0005 | chain |
| NBIAS, VGM, VCAS start-up, latest | at most 150 ns | 102 | 121 | 106 | 85 | chain |
| VDET drift in the muted reading | at most 2 mV | 0.05 | 0.99 | 0.12 | 0.08 | chain |
| VDET drift in the full reading | at most 2 mV | 0.18 | 0.80 | 0.32 | 0.25 | chain |
| LO gap at the switch turn-on, in the chain | at least 0 deg | 7.00 | 20.06 | 14.71 | 2.18 | chain |
| Duty at the switch turn-on (printed) | | 23.05% | 19.42% | 20.91% | 24.39% | chain |
| In-chain follower gain (printed) | | 0.921 | 0.929 | 0.917 | 0.912 | chain |
| RF-node ratio to the filter output (printed) | | 0.766 | 0.751 | 0.731 | 0.758 | chain |
| DC test readings outside the windows | 0 | 0 | 0 | 0 | 0 | dctest |

The model's counter-IM3 misses its own 3 dB agreement row at ss_hot (3.11 dB) and stands in
signoff/pending. The other rows (model agreement, the mismatch rows, the LO, clock-absent, RF
and bias block rows, the crossed corners, the drawn cells and the logic) are met in the bench
runs named in doc/datasheet.md and doc/design_review.rst. The sign-off run below had not reached
them when these tables were written, and the landing run of CI judges every row.

The figures above come from `signoff run` in .ci/run on a clean clone of commit ca3f002 (the
chain, noise and dctest benches, which had finished; the commits after it change the flow
script's make flags and documents only). The chain, noise and dctest benches simulate the folded
extraction of follower_quad and mixer_switches with the other nine blocks as schematics, so
signoff's table labels these runs "on the schematic". The noise figure is an estimate from
.noise runs combined by the model, because ngspice has no periodic noise analysis. The noise row
is out of reach in this architecture at 1.8 V and 40 mW (doc/output_noise.md, ten attempts) and
stays in signoff/pending with its best figure.

The chain reads VDET through a 10 Mohm meter, muted over the 40 ns before the tone starts and
full over the last 80 ns, and prints how far VDET moves within each reading; with the baseband
muted throughout it reads a step of 0.02 mV at tt and 0.16 mV at ss_hot (doc/detector_reading.md). The LO gap and pulse
width are measured where a switch turns on, at the follower level plus a switch-sized device's
Vth at that corner. Two follower gains are quoted: follower_quad's own row (at least 0.97, with
the switches held open, 0.980 at ff_hot in the CI run of ca3f002) and the chain's in-chain gain with the switched RF
node on the outputs (0.912 to 0.929 over the corners), printed beside the RF-node ratio (the wanted tone at
the RF node over the filter output, 0.731 to 0.766).

Six planted faults are caught: three circuit faults (lo_gate, power_det, and a filter wire load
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

`make check` runs signoff in two lanes: signoff/recqmod.toml on six cores, and the other four
configurations (crossed, dctest, follower_quad, mixer_switches) one after another on two. The
stages of the CI run named under Results took:

| Stage, CI run of ca3f002 | Time |
|---|---|
| pip and tool check | 3 s |
| Unit tests (pytest) | 12 s |
| Layouts (make layout) | about 20 s |
| signoff/crossed.toml, second lane | 1271 s |
| signoff/dctest.toml, second lane, with its two layout faults | 1305 s |
| signoff/follower_quad.toml and signoff/mixer_switches.toml, second lane | 70 s and 25 s |
| signoff/recqmod.toml, first lane | over 45 minutes; the chain benches alone took about 31 minutes each |

CI does not yet meet its 30-minute aim, and the item stands in signoff/pending. The CPU times
that ps showed for single runs in that CI run were about 17 minutes for a chain at one corner
(582.86 ns at a 5 ps step, with 12 runs sharing 8 cores), about 26 minutes for a model bench
(its own chain beside its block runs), and about 2 minutes for a mismatch sample.

| Bench in CI | Runs | Core-minutes, estimated from the CPU times above |
|---|---|---|
| chain | 4 | 68 |
| model | 4 | 104 |
| mismatch | 34 | 68 |
| dctest and its faults | 4 + 8 | 30 |
| crossed (lo_block, dctest) | 16 | 15 |
| lo_clock, lo_block, rf_block, bias_block, noise, flow, sequencer, recqmod faults | | about 40 |

Other targets: `make layout` draws and extracts the two drawn cells into build/layout/, `make
blocks` runs the block benches at every corner, `make corners` runs the chain at every corner,
`make crossed` runs the block benches and the DC test at the crossed corners of
signoff/crossed.toml, `make lte` runs a 16-tone LTE-like record through the whole circuit on
transistors at tt and ff_hot (about 75 minutes on two cores, doc/lte_record.md), `make duty`
runs the chain against the clock's duty at tt and ss_cold (doc/clock_duty.md), `make
mismatch-long` runs the mismatch bench with 100 samples (doc/mismatch_long.md), and `make plots`
draws the datasheet plots from a chain run at tt and the layout pictures. None of these is part
of check.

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
