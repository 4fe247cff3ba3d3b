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

RESULTS_TABLE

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
