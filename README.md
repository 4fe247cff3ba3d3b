# Recqmod

Recqmod is a 700 MHz direct-conversion quadrature modulator IP on SKY130 for the LTE uplink
of a wearable. It takes I and Q baseband through a passive RC filter and source followers into
25%-duty passive switches, which drive a source-degenerated cascode transconductor on a lumped
resonant load. A lumped balun outside the core matches it to 50 ohm, and a squaring detector
gives the production tester a DC reading. The LO comes from a latch-pair divider and AND gates
clocked at 1.4 GHz. The technique follows Kihara et al., "A Multiband LTE SAW-Less CMOS
Transmitter with Source-Follower-Driven Passive Mixers, Envelope-Trackable RF-PGAs, and Marchand
Baluns", section 3.1.

```
 BBIP/BBIN -> [bb_rcfilter] -> [follower_quad] --+        +-> [gm_cascode] -> [rf_tank] -> [rf_balun] -> RFOUT
 BBQP/BBQN -> [bb_rcfilter] -> [follower_quad] --+-> [mixer_switches]            |
                                                 |      ^   RFP/RFN               +-> [power_det] -> VDET
 IREF -> [bias_gen] -> NBIAS, VCMBB, VGM, VCAS   |      |   +-> [atb_gate] -> ATBP/ATBN (TEST only)
 CLKP/CLKN -> [lo_divider] -> I,IB,Q,QB -> [lo_gate] -> LO0 LO90 LO180 LO270
```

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

## Use

Two commands set up and check the project on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | The chain transient at the typical corner, printing its figures |
| `make check` | The unit tests, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool that the project needs, installed on the machine. It judges the benches
against the locked limits in signoff/recqmod.limits.toml. Only SIGNOFF PASS is signed off. What
is not met or not built yet is listed, with its reason, in signoff/pending, which CI prints.

Other targets: `make blocks` runs the block benches at every corner, `make corners` runs the
chain at every corner, and `make plots` draws the datasheet plots from a chain run at tt.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a cell, and the top level recqmod.spice that the decks include |
| benches/ | The chain deck, the block decks, and the noise, model and mismatch command benches |
| model/ | The behavioural model (model/qmod.py) and the spectrum and LO measurements |
| tests/ | Unit tests of the model and the measurements |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design failures and plots |

Python needs numpy, scipy, matplotlib and pytest. ngspice 45 and the SKY130 PDK under
$PDK_ROOT are used as installed.
