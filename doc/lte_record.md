# LTE-like record on transistors

The chain bench drives one tone, so it cannot show what an LTE uplink does to the transconductor,
the cascodes and the follower sinks at the signal's peaks, nor the distortion that falls into the
adjacent channel. `make lte` therefore runs one period of a 16-tone record through the whole
circuit on transistors at tt and ff_hot, reads ACLR and the peak figures from that transient, and
puts the same record through the model with its tables from block runs at the same corner.
benches/lte_bench.py holds the bench and model/lte.py the record, the model path and the
measurements.

## Record

- 16 tones at 273.4375 kHz spacing (1.4 GHz / 5120), at plus and minus 1 to 8 spacings about the
  centre, which stays empty. The outer tones sit at 2.19 MHz, inside the 4.5 MHz channel.
- The period is 3.657 us and f_LO falls on line 2560 of it, so every tone and every product lands
  on a line of one period.
- Every tone has the same amplitude and a phase drawn from numpy's default_rng(seed). The bench
  takes the first seed from 0 to 999 whose crest factor (peak over rms of the complex envelope,
  where a single tone has 0 dB) lies between 9.2 and 9.6 dB, and fails if none does. Seed 171
  gives 9.36 dB.
- The record has the tone's rms at the source: 141.4 mV rms of the complex envelope, so each path
  carries 100 mV rms differential through 3 kohm a side.

Random phases on 16 tones mostly give 5 to 8 dB (seeds 0 to 39), so the window is reached only
at seed 171. One period of 16 tones holds the crest factor that the plan names, not the peak
statistics of a long LTE signal.

## Run

The bench builds a deck around the top level with each source side at VCMBB plus or minus half of
the record's I or Q part through 3 kohm, the clock through 50 ohm with 40 ps edges, and the loads
of the chain bench. Reset and LOEN are held low for the operating point and released at 2 ns, and
the clock starts at 3 ns. The transient runs at a 5 ps step to 300 ns plus one period, and the
window is the last period. The chain's own start from a supply ramp is settled by 300 ns (its
window moves by 0.0002 dB at tt), and this run starts from the operating point.

ACLR is read from the RFOUT lines of the window: the power in 4.5 MHz at 5 MHz either side of
f_LO against the power within 2.25 MHz of f_LO, and the worse side is printed. The same window
gives the peak of the differential RF node and gate voltages, each side's drain current
(the sum of the two pair devices' drain currents), the share of the period that a side spends
under a tenth of its bias, the largest cascode Vds and the least follower sink Vds.

Before the transient the bench runs the model's block tables at the same corner (path gain,
gate and tank ratios, the follower and transconductor DC sweeps) and puts the same record
through the static model, whose ACLR and peak figures are printed beside the transient's.

## Results

The run was made before the LO gates' first inverters grew, the divider gained its clock-absent
hold and the detector's smoothing shrank, and was not run again after those changes. Both
corners ran in one `make lte` on 2 cores (extracted follower_quad and mixer_switches, the
other cells as schematics). The transients took 4184 s at tt and 4128 s at ff_hot, and the whole
target 4497 s of wall time.

| Figure | Unit | tt | ff_hot |
|---|---|---|---|
| ACLR on transistors, worse side | dBc | -51.7 | -54.4 |
| ACLR of the static model | dBc | -64.1 | -65.4 |
| Wanted channel power at RFOUT | dBm | -5.36 | -6.07 |
| RF-node peak, differential (model) | mV | 349 (393) | 344 (388) |
| RF-node rms, differential | mV | 80.3 | 78.6 |
| Gate peak, differential | mV | 322 | 313 |
| Drain current peak a side (model) | mA | 11.5 (13.2) | 10.8 (12.6) |
| Least drain current a side | mA | 0.092 | 0.189 |
| Drain bias a side | mA | 3.06 | 3.31 |
| Share of the period a side spends under a tenth of its bias | % | 0.29 | 0.09 |
| Largest cascode Vds (model) | V | 2.16 (2.16) | 2.28 (2.27) |
| Least follower sink Vds (model) | mV | 134 (142) | 115 (125) |
| Sink Vdsat, replica at the sink's bias | mV | 99.0 | 118.3 |
| Filter corner | MHz | 9.20 | 10.33 |

## Transconductor at LTE peaks

The record peaks at 174 mV a side on the RF node at tt and 161 mV a side at the gate, against the
plan's condition Vov_eff (1 + gm Rs) of 151 mV (rf_block at tt). The pair is pseudo-differential,
so at a peak the side that turns on carries 11.5 mA, 3.75 times its bias, while the far side
falls to 0.09 mA. The pair therefore runs class-AB at the LTE peaks. The far side stays under a
tenth of its bias for 0.29% of the period at tt and 0.09% at ff_hot, where the gate peak
(157 mV a side) sits under the 164 mV condition and the far side still falls to 0.19 mA.

The figure that this costs is ACLR, -51.7 dBc at tt and -54.4 dBc at ff_hot. The specification
has no ACLR row. The plan's LTE condition is missed at tt, and the gate peak exceeds the
condition at nine of the twelve RF crossings (doc/crossed_corners.md). The missed condition and
the sink headroom below are listed in signoff/pending with these figures.

The follower sink reaches 115 mV at the deepest trough at ff_hot, 3 mV under its replica's
Vdsat, so it leaves saturation briefly there. At tt it keeps 134 mV against 99 mV. The cascodes
(nfet_g5v0d10v5) reach 2.28 V at ff_hot, under half their rating.

## Model against the transient

The static model reads ACLR 12.5 dB (tt) and 11.1 dB (ff_hot) under the transient. Its path is
the DC curves of the follower and the transconductor, evaluated over each LO period, with the
tank and balun linear. It holds neither the common-mode remix of the pair's even-order current
nor the distortion of the followers driving the switched RF node, which its tone counter-IM3
now carries (below), so its ACLR is not a bound and is not used as one. Its cascode and sink
figures lie within 10 mV of the transient's, and its RF-node and drain peaks read 12 to 15%
high.

## Earlier record through the model

The record before this one put 300 subcarriers at 15 kHz (seed 6, 9.80 dB crest) through the
static model alone at the four corners and called its ACLR (-71.9 dBc at tt, -56.9 dBc at
ss_cold) an optimistic bound. That claim is withdrawn, because the transient of the 16-tone
record reads -51.7 dBc at tt. Its note also gave the model's counter-IM3 as 12.8 dB under the chain's at tt, where its own
table showed 19.7 dB (-76.4 against -56.7 dBc).

## Model counter-IM3 against the chain

The model bench (benches/model_bench.py) builds the tone's counter-IM3 from three parts, each
from block runs of the whole netlist at the corner:

- The transconductor's g1 and g3, from an odd fit of its DC sweep with the tank at DC.
- The common-mode remix. Each side draws an even-order current g2 v^2 (even fit of the same
  sweep) from its drain node, whose common-mode impedance an ac run gives at 2 f_LO - 2 f_BB and
  2 f_LO + 2 f_BB (27 ohm at tt, against 19 ohm at DC). Two more sweeps with VCAS forced 20 mV
  either side give the transconductance's slope against the drain level (49 mS per volt at tt).
  The beat of the image with the wanted tone and the wanted tone's double both remix onto
  f_LO - 3 f_BB (remix_g3 in model/qmod.py). The DC sweep's g3 already holds this term with the
  impedance at DC, so only the impedance's change from DC is added.
- Each path's HD3 with the followers driving the switched RF node, from the RF-node fundamental
  at DC levels of 60, 120 and 180 mV of each sign on the path with the LO running, fitted in
  phase and in quadrature. It stands in for the follower's HD3 from its DC sweep (-88 dBc at
  tt), which has no switched load.

The transconductor's part and the paths' part add in amplitude. The chain's counter-IM3 moved by
only 0.5 dB at tt and 1.2 dB at ss_hot when the tank's halves were coupled, while rf_block moved
by 12.7 dB, so the paths' own HD3 is about as large as the transconductor's part in the chain.

| Corner | Chain | Model | Transconductor with remix | Paths' HD3 | Static model | Model against chain |
|---|---|---|---|---|---|---|
| tt | -57.2 | -59.1 | -64.9 | -65.4 | -76.3 | 1.9 dB |
| ss_cold | -52.8 | -53.2 | -58.2 | -60.3 | -63.5 | 0.4 dB |
| ss_hot | -54.2 | -56.8 | -62.8 | -63.0 | -67.8 | 2.6 dB |
| ff_hot | -59.2 | -62.1 | -68.8 | -67.6 | -67.9 | 2.9 dB |

Figures in dBc, from `signoff sim signoff/recqmod.toml model --corner CORNER` on the committed
circuits (extracted follower_quad and mixer_switches). The model_cim3_agreement row holds the
difference within 3 dB at every corner, and ff_hot meets it by 0.1 dB.

The remix term rests on the drain node alone. On rf_block, which drives the same transconductor
from ideal sources through 25 ohm, the remix with the block tables read about 8 dB over the
bench's own counter-IM3 in a scratch evaluation (not committed): -63.8 against -71.8 dBc with
the halves coupled by 0.7, and -56.2 against -63.3 dBc at 0.5, at tt. The model follows the
coupling, but its remix term reads high for the block alone, and the agreement with the chain
rests in part on adding the two parts at their worst phase.
