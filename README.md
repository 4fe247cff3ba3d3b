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
| Single sideband (function) | at least 30 dB | 58.1 | 53.3 | 53.9 | 59.0 | chain |
| Image rejection | at least 30 dBc | 63.7 | 55.5 | 56.9 | 70.6 | chain |
| Wanted sideband | at least -10 dBm | -6.38 | -7.67 | -8.66 | -6.26 | chain |
| Counter-IM3 | at most -40 dBc | -58.1 | -53.3 | -53.9 | -59.0 | chain |
| Detector step | at least 50 mV | 425 | 412 | 381 | 395 | chain |
| LO start-up | at most 20 ns | 0.76 | 0.91 | 0.91 | 0.70 | chain |
| Supply power | at most 40 mW | 39.3 | | | | chain |
| Model against transistors | at most 1 dB | 0.09 | 0.00 | 0.06 | 0.12 | model |
| Output noise at f_LO +/- 31 MHz | at most -150 dBc/Hz | -147.8 (unmet) | | | | noise |

| Mismatch row, 30 fixed-seed samples at ss_cold | Limit | Worst sample | Run |
|---|---|---|---|
| LO quadrature skew | at most 2.5 deg | 0.85 deg | mismatch |
| I/Q path gain mismatch | at most 4% | 2.03% | mismatch |
| Follower pair offset | at most 2.5 mV | 0.70 mV | mismatch |
| Image rejection from the sample's errors | at least 30 dBc | 39.8 dBc | mismatch |
| LO leakage from the sample's offsets | at most -30 dBc | -43.5 dBc | mismatch |

The project adds its own rows: the chain's window settles (the wanted sideband moves by at most
0.0034 dB against a window 40 ns earlier, limit 0.05 dB), NBIAS, VGM and VCAS reach 1% of final
within 112 ns of the supply ramp (limit 150 ns), the bias loop answers a 5% IREF step at ss_cold
and ff_hot, the LO phases keep a positive gap at the switch turn-on level (least 1.95 deg, at
ff_hot) with a systematic width mismatch under 1%, and the detector step holds on the RF block
bench. The drawn cells have their own configurations: follower_quad (follower gain at least 0.97,
least 0.980 at ff_hot) and mixer_switches (LO gate loads equal within 1%, 0.09% worst), both DRC
clean and LVS matched.

follower_quad and mixer_switches are drawn (layout/*.tcl) and every bench of
signoff/recqmod.toml simulates their extraction, with each device's fingers folded back into one
instance by layout/fold.py and every extracted capacitor kept. The other nine blocks are
schematics with estimated wire loads, so signoff's table labels these runs "on the schematic";
its notes name the nine, and its netlists folder holds the two drawn cells "extracted by the
project". Every figure above comes from `signoff run` in .ci/run on a clean clone of commit
6d9c709, whose circuits, layouts and benches are the ones committed here, with the benches named
in the last column. The noise figure is an estimate from .noise runs combined by the model,
because ngspice has no periodic noise analysis. The noise row is unmet and listed in
signoff/pending with its reason. The sequencer, its flow and the DC test deck are not built yet.

## Use

Two commands set up and check the project on a fresh machine:

| Command | What it does |
|---|---|
| `make sim` | The layouts, then the chain transient at the typical corner, printing its figures |
| `make check` | The unit tests, the layouts, then `signoff run` on every configuration in signoff/ |

`signoff` is a tool that the project needs, installed on the machine. It judges the benches
against the locked limits in signoff/recqmod.limits.toml. Only SIGNOFF PASS is signed off. What
is not met or not built yet is listed, with its reason, in signoff/pending, which CI prints.

Other targets: `make layout` draws and extracts the two drawn cells into build/layout/, `make
blocks` runs the block benches at every corner, `make corners` runs the chain at every corner,
`make crossed` runs the block benches at the crossed corners of signoff/crossed.toml (about 15
minutes, not part of check), and `make plots` draws the datasheet plots from a chain run at tt
and the layout pictures.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a cell, and the top level recqmod.spice that the decks include |
| layout/ | Magic scripts of the drawn cells, their extraction and the finger fold |
| benches/ | The chain deck, the block decks, and the noise, model and mismatch command benches |
| model/ | The behavioural model (model/qmod.py) and the spectrum and LO measurements |
| tests/ | Unit tests of the model and the measurements, their cases and the planted faults |
| signoff/ | The sign-off configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review table, design failures and plots |

Python needs numpy, scipy, matplotlib and pytest. ngspice 45, Magic, netgen, KLayout and the
SKY130 PDK under $PDK_ROOT are used as installed.
