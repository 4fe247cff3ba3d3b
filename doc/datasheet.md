# Recqmod datasheet

Recqmod is a direct-conversion quadrature modulator on SKY130 for an LTE uplink, with a low band
at 700 MHz and a mid band from 1710 to 1980 MHz, one at a time as BAND selects. Each baseband pair
passes a first-order RC filter (res_high_po and cap_mim_m3_1) and an nMOS source follower in its
own p-wells over deep n-well. The followers drive two quads of eight 25%-duty nfet_01v8 switches,
one for each band, which sum the four baseband phases onto that band's differential RF node. In
each band a pseudo-differential cascode transconductor with poly degeneration turns the RF node
into current in a lumped tank of stated Q, MIM DC blocks and a lattice balun take the tank to 50
ohm, and a pMOS squaring pair on the tank gives the band's detector output, which pass gates take
to VDET. A latch-pair divider and NAND3 gates make the low band's four LO phases from a 1.4 GHz
clock. The mid band's LO is a current-mode divider whose outputs, read by clocked comparators,
select which of four NAND gates passes the clock's own half-periods, so that every mid pulse edge
comes from the clock. The followers (follower_quad) and the low band's switches (mixer_switches)
are drawn in Magic, and every figure below simulates their extraction with the other blocks as
schematics, from the run named. No mid-band block is drawn yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock | 1.4 GHz differential CMOS, 50% duty (see Clock), through 50 ohm, 40 ps edges |
| Baseband | 0.1 V rms differential a pair through 3 kohm a side, on VCMBB |
| Reference | 10 uA into IREF |
| Load | 50 ohm at RFOUT and at RFOUTM |

## Ports

| Port | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| BBIP, BBIN, BBQP, BBQN | in | Baseband pairs; Q lags I by 90 deg for the upper sideband |
| VCMBB | out | Common mode for the driving filter, one follower Vgs above 0.35 V |
| IREF | in | 10 uA reference current |
| CLKP, CLKN | in | Twice f_LO, complementary: 1.4 GHz in the low band, 3.42 to 3.96 GHz in the mid band; both at one level holds every LO phase off |
| RFOUT | out | Low-band RF into 50 ohm, 0 V DC |
| RFOUTM | out | Mid-band RF into 50 ohm, 0 V DC |
| VDET | out | The selected band's detector output, rises with RF swing |
| BAND | in | 0 selects the low band (700 MHz, RFOUT), 1 the mid band (1710 to 1980 MHz, RFOUTM). The other band's LO is held with its phases low and its transconductor unbiased |
| TEST, STEP, RSTB, LOEN | in | Test controls: TEST selects STEP as the divider clock and enables the ATB; RSTB low sets (I, Q) = (1, 0); LOEN low forces every LO phase low. Normal mode is TEST = 0, RSTB = 1, LOEN = 1 |
| ATBP, ATBN | out | RF node through pass gates while TEST is high |

## Clock

The divider takes its I edges from CLKP's rising edge and its Q edges from its falling edge, so a
clock duty of 50% + e is an I/Q skew of e x 180 deg of the LO. The clock source must hold its
duty within the band given below. While VDD is up, CLKP and CLKN may do the
following.

| Pins | LO generator |
|---|---|
| Complementary, running at 1.4 GHz | Four 25% phases; the first full pulse within 1 ns of a start from power-up |
| Stopped complementary (CLKP high or CLKN high) | The divider keeps its last state and one LO phase stays on |
| Both low or both high, in normal mode (undriven, or powered up that way) | Every LO phase is off and the divider is held in reset |
| Stopped into both low as CLKP falls, or into both high as CLKP rises | Within 0.85 ns every LO phase is off, with no two phases above the switch turn-on at once, and the divider is held in reset |
| Restart from any of these | The first full 25% pulse within 4 clock periods |
| Test mode (TEST high) | The pins are ignored and STEP clocks the divider |

The lo_clock bench (LO cells on the schematic, on the switch load, signoff sim at each of the four
corners on 16de413) puts the last phase through the switch turn-on 0.68 ns after a stop into both
low (ss_cold) and 0.81 ns after a stop into both high (ss_hot), and ends the first full pulse 3.52
clock periods after a restart (ss_cold).

A stop on CLKN's edge is not covered by these statements. When CLKN falls with CLKP already low,
both latch clocks are low, each latch can only pull up, and the loop runs free until the NOR of
the pins raises the hold. The phase that was on stretches and the next one starts a runt pulse,
so two phases can be above the switch turn-on together for a moment. In a block run of lo_divider
and lo_gate with the top level's loads (schematic, not kept as a bench), every phase was then off
only 0.87 ns after the edge at ss_cold and 1.02 ns at ss_hot. No bench has run a stop on CLKN's
rising edge into both high. Both pins toggling in phase and a single-ended clock are not
supported.

### Clock duty

CLKP must be high for 49 to 51% of each period, with CLKN its complement. At 49% or 51% the
nominal circuit keeps 35 to 36 dBc of image rejection at tt and ss_cold, and at 48% or 52% it
falls to 29 to 30 dBc (`make duty`, doc/clock_duty.md, chain on the extracted core). The band
leaves room for the 30-sample mismatch budget when the legs are matched (see Clock legs). No
duty corrector is built in. The lo_clock bench checks the stopped and restarted cases at every
corner, with every stop into both low or both high on one of CLKP's edges: no two phases above
the switch turn-on at once, no phase crossing it from three clock periods after a stop until the
next start, and the first full pulse after a start within 5 clock periods (see Clock for a stop
on CLKN's edge).

### Clock legs

CLKN must switch with CLKP's complement. A delay of CLKN against it (the leg skew) moves the Q
edges as a duty error does, and their image terms add, so the duty and the legs share what the
30-sample mismatch budget leaves under 30 dBc of image rejection.

| Duty of CLKP | Leg skew, either sign |
|---|---|
| 49.5 to 50.5% | at most 12 ps |
| 49 to 51% | at most 3 ps |

The figures hold at ss_cold, the worse corner, with the worst of the 30 mismatch samples. They
come from the chain at its reference step control (doc/clock_legs.md): image rejection falls to
39.8 dBc with 10 ps of leg skew and to 30.6 dBc with 30 ps at ss_cold, nominal circuit on the
extracted core, and `make legs` records every chain row against the skew. No clock receiver is
built in.

## Results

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

| Logic row | Limit | Result | Run |
|---|---|---|---|
| Sequencer testbench failures | 0 | 0 of 16 checks | sequencer (Icarus) |
| Unknown outputs after reset | 0 | 0 | sequencer (Icarus) |
| Routing violations, stock flow on sky130hd | 0 | 0 | flow |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 14.0 ns | flow |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.28 ns | flow |

The figures of these tables come from `signoff run` in .ci/run on a clean clone of commit b2851f7,
which judged every row (the run ended with SIGNOFF FAIL on two items that c5cd9c1 mends, see the
README). The block rows below name their own runs, on the same circuits. The chain,
model, noise, mismatch and dctest benches simulate the folded extraction of follower_quad and
mixer_switches (signoff's table calls these runs "on the schematic" because the other blocks
are schematics). The lo_block, lo_clock, rf_block and bias_block rows are on schematic blocks with
the neighbours their benches give them. The magnitudes of the mismatch offsets and errors are
taken sample by sample. The noise figure is an estimate from .noise runs combined by the model,
because ngspice has no periodic noise analysis. The noise row is out of reach in this
architecture at 1.8 V and 40 mW and stays in signoff/pending with its best figure; signoff prints
it as unmet and recorded as out of reach, with the three attempt records in doc/noise_attempts/.

## Mid band

With BAND high the mid band runs from a clock at twice f_LO, 3.42 to 3.96 GHz, into RFOUTM. The
low band's divider is held in reset with its phases low and its transconductor's mirror off, and
VDET shows the mid detector. The rows above give the whole-circuit figures at f_LO = 1.925 GHz.
The block figures below come from the same CI run of b2851f7, on schematic cells.

At ss_hot the mid chain's figures hang on the simulator's step control. Run with its extracted
capacitors in six orders, the same layout read image rejection from 47.4 to 59.1 dBc and the LO
gap at the switch turn-on from 14.0 to 14.8 deg at CI's step control, and 60.7 dBc and 18.6 deg in
both orders run at a 5 ps cap (chain_mid on c5e53eb, schematic mid-band cells with the drawn
followers and low-band switches extracted, doc/step_accuracy.md). The mid band's rows at ss_hot
are read at CI's setting, so each is one draw from that spread.

| lo_mid_block, clock 3.85 GHz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Least gap between phases at the switch turn-on (deg) | 7.47 | 27.79 | 12.45 | 3.39 |
| Narrowest pulse at the switch turn-on (deg) | 82.5 | 62.2 | 77.5 | 86.6 |
| Pulse width at mid-rail (deg) | 90.5 | 80.8 | 92.0 | 88.6 |
| Least peak over VDD - 0.2 V (V) | 0.263 | 0.224 | 0.242 | 0.257 |
| Supply current with the switch gates (mA) | 6.24 | 5.23 | 5.40 | 7.26 |
| Current with EN low, clock running (uA) | 41.8 | 38.7 | 37.6 | 54.0 |
| First full pulse on every phase after EN (ns) | 7.33 | 7.23 | 7.76 | 7.95 |

The divider misses no edge at 3.4, 3.85 and 4.0 GHz at any of the four corners. With its clock
absent no two mid phases are above the switch turn-on level at once and none crosses it. The
bench stops the clock once into both low as CLKP falls and once into both high as CLKN rises. In
30 fixed-seed samples at ss_cold the sigma of the quadrature edge skew is 0.37 ps and that of the
pulse-width difference 0.71 ps (LOM0 against LOM180) and 0.71 ps (LOM90 against LOM270), against
budgets of 0.8 and 1 ps.

Every mid pulse edge comes from the clock pins, so the skew between CLKP and CLKN reaches the mid
LO's quadrature directly. A block run on the schematic before CI, with CLKN 20 ps late, put the
skew at -0.6 ps at tt and -9.2 ps at ss_cold, with the I and Q widths about 5 deg apart; with 30 ps
the mid LO made no pulses at ss_cold. The source must hold the clock legs far closer in the mid
band than the low band's 3 ps, and no run yet states the mid band's leg tolerance. lo_mid loads each
clock pin with about 300 fF, which in a block run moved the low band's LO gap at the switch
turn-on by about 0.4 deg (tt 6.36 to 5.97 deg, ff_hot 2.11 to 1.72 deg); the low band's rows above
carry that load.

| Mid RF block (rf_mid_block) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Detector step | at least 50 mV | 359 | 491 | 263 | 199 |
| RFOUTM from 1710 to 1980 MHz, worst against best | at most 1 dB | 0.35 | 0.68 | 0.76 | 0.85 |
| Wanted sideband at RFOUTM (printed) |  | -7.14 | -6.87 | -8.69 | -8.30 |
| Counter-IM3 (printed) |  | -55.7 | -54.3 | -56.5 | -56.9 |
| Transconductor current a side (printed, mA) |  | 2.50 | 2.48 | 2.49 | 2.56 |
| Input capacitance a side at 1.925 GHz (printed, pF) |  | 0.526 | 0.523 | 0.517 | 0.526 |

The flatness row reads RFOUTM across 1710 to 1980 MHz from the follower side, with the RF node's
roll-off. The tank and balun alone read 1.22 dB at ff_hot in an rf_mid_block run on the schematic
before CI, because the tank is tuned above the band to offset the RF node's roll-off, and the
same run shows a second hump near 1.0 to 1.1 GHz only about 3.5 dB under the peak at tt.

| Band change (band_change, tt) | Limit | Figure |
|---|---|---|
| RFOUTM within 1 dB of its final level after BAND rises | at most 150 ns | 104 ns |
| RFOUT within 1 dB of its final level after BAND falls | at most 150 ns | 73 ns |
| RFOUT against RFOUTM, mid band selected | at most -30 dBc | -81.0 dBc |
| RFOUTM against RFOUT, low band selected | at most -30 dBc | -74.2 dBc |
| Highest low-band LO phase, mid band selected | at most 0.3 V | 0.0004 V |
| Highest mid LO phase, low band selected | at most 0.3 V | 0.0034 V |

The mid RF node has no DC path while its switches are open, so each start of the mid LO steps the
transconductor's gates, and RFOUTM takes tens of nanoseconds to settle; the band-change row holds
the whole recovery. The mid band's noise 80 MHz from f_LO is -150.02 dBc/Hz at tt, by the low
band's estimate with LOM0 held from the bench; the transconductor and the followers are its
largest parts.

## Noise at tt

The noise bench runs .noise on the baseband path at 31 MHz and on the whole circuit with LO0
held through the test controls at f_LO +/- 31 MHz, and sets both against the model's wanted
sideband (-6.64 dBm at tt). The lower side is the worse. Figures are from
the CI run of 6736654, extracted core.

| Contributor | dBc/Hz |
|---|---|
| 3 kohm sources and filter resistors | -152.5 |
| Followers and sinks | -151.7 |
| Transconductor | -154.9 |
| Switches | -163.3 |
| Balun and load | -166.7 |
| Tank | -169.6 |
| Total (limit -150) | -147.85 |

The held run stands for the switched circuit while the follower-side density is white. The
bench checks it by folding the follower density over the odd LO harmonics up to the ninth
(model/fold.py): the followers then read -151.5 dBc/Hz and the total -147.7 dBc/Hz, within
0.2 dB of the held estimate. Sources, filter and followers alone sum to about -149 dBc/Hz, so the
row is out of reach at this supply and power whatever the RF side does. The four levers that
remain (a low-pass at the follower outputs, quieter sinks, a smaller filter resistor, LO power
moved to the followers) were run as attempts, and the best, three together, reached -148.55
dBc/Hz on the schematic (doc/output_noise.md).

## Test mode

A DC tester finds an open switch or a weak follower with the LO clock held with CLKP low and
CLKN high through the whole test, as the DC test bench holds it. The test sequencer
(rtl/test_sequencer.sv, synthesised to sky130hd cells and placed and routed by the stock OpenROAD
flow) runs from a tester clock of up to 50 MHz and drives TEST, STEP, RSTB and LOEN. In test mode
the divider is clocked by STEP gated by RSTB, so each STEP edge moves the LO one quarter and holds
it there, and the ATB pass gates bring RFP and RFN out to ATBP and ATBN.

With both clock pins low, the all-off reading fails a good part. Every phase is then off from
power-up and no switch holds the RF nodes. The ATB sinks pull ATBP and ATBN below ground while
TEST is still low, the ATB pass gates' nMOS conduct and drag the floating RF nodes down with
them, and the ATB pins no longer fall in the all-off state.

| Sequencer port | Dir | Function |
|---|---|---|
| clk | in | Tester clock, up to 50 MHz |
| rst_n | in | Asynchronous reset, active low |
| start | in | Starts one sequence from idle or done |
| test, step, rstb, loen | out | To TEST, STEP, RSTB and LOEN; at rest 0, 0, 1, 1, which is normal mode |
| phase[1:0] | out | Quarter held, 0 to 3 |
| hold | out | High while a state is held and may be read |
| done | out | High once a sequence has finished, until the next start |

After reset, when idle and when done the outputs are in normal mode, so the transmitter runs
without a start. STEP rests low, where the divider's master latch is transparent, and stays low
while RSTB is low and while it is released, because a release with STEP high leaves every held
state a quarter late.

| Step | Clocks | TEST | RSTB | LOEN | STEP | hold |
|---|---|---|---|---|---|---|
| Enter | 1 | 1 | 1 | 0 | 0 | 0 |
| Divider reset | 2 | 1 | 0 | 0 | 0 | 0 |
| All off | 8 | 1 | 1 | 0 | 0 | 1 |
| q0, q1, q2, q3 | 8 each | 1 | 1 | 1 | 0, 1, 0, 1 | 1 |
| Leave | 1 | 1 | 1 | 0 | 0 | 0 |
| Done | until start | 0 | 1 | 1 | 0 | 0 |

The tester applies 50 mV differential DC to the I pair and 30 mV to the Q pair through the 3 kohm
sources, sinks 10 uA from each ATB pin, and reads both pins 2 ns before the end of each held
state. An RF node with no switch on floats on its 16 pF and falls 0.5 to 0.7 mV/ns, so each state
is held 160 ns. A weak follower moves both of its states the same way, which a single-ended
window cannot tell from the corner spread, so each pair is also read across opposite states.
The single-ended window is set 30 mV outside the spread of a good part over the locked corners and
the resistor crossings (0.252 V at ss_cold_rlow to 0.467 V at ff_hot_rhigh), because the ATB
levels follow the poly corner through VCMBB; the differential, drift and all-off readings do the
screening.

| Reading | Window |
|---|---|
| ATBP and ATBN in q0 to q3 | 0.22 to 0.50 V, moving by at most 5 mV over the last 120 ns |
| ATBP and ATBN in the all-off state | falling by at least 30 mV over the last 120 ns |
| (ATBP - ATBN) in q0 minus that in q2 | 95 mV within 5 mV |
| (ATBP - ATBN) in q1 minus that in q3 | -57 mV within 5 mV |
| Each held state | at least 160 ns |
| After done | TEST = 0, RSTB = 1, LOEN = 1, STEP = 0 |

The DC test bench runs the whole circuit on transistors with the extracted core and the
sequencer's RTL in d_cosim (Icarus), from reset through the RSTB release to done. Its readings
in the CI run of 6736654 (signoff/dctest.toml):

| Reading | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| q0 - q2 difference (mV) | 96.8 | 94.1 | 92.6 | 97.3 |
| q1 - q3 difference (mV) | -58.1 | -56.5 | -55.6 | -58.4 |
| ATB levels in q0 to q3 (V) | 0.331 to 0.380 | 0.339 to 0.386 | 0.372 to 0.418 | 0.311 to 0.360 |
| Largest drift in a held quarter (mV) | 0.64 | 0.83 | 1.00 | 0.54 |
| All-off drop (mV) | 71.3 | 62.9 | 62.2 | 80.6 |
| Shortest held state (ns) | 160.0 | 160.0 | 160.0 | 160.0 |

Two defects are planted in the layout scripts and must fail it at every corner. With the three
via1 cuts of switch XP0 left out, RFP floats in q0 and ATBP ends it at -0.10 to 0.01 V, and the q0 - q2
difference reads -316 to -358 mV. With one of the two halves of follower XFIP left out (50 of
100 fingers), every single-ended reading stays in its window, but the q0 - q2 difference reads
-7 to 13 mV against 95 mV. Those figures come from a run of the two faults at ss_cold, ss_hot and
ff_hot in a scratch configuration with the same bench and patches; the sign-off run judges all
four corners.

The sequencer's own testbench (benches/sequencer_tb.sv, Icarus) drives the RTL against a
behavioural model of the divider as two level-sensitive latches, the gates, switches, followers
and tester, with the same tester settings. It passes a good part, flags an open LO0 switch in q0
alone, flags a weak follower in the differential reading alone, flags a release with STEP at the
wrong level, and checks the rest outputs after a reset without a start and after done (16
checks). A reset test counts unknown outputs after reset with start low and high.

The logic fault sets the sequencer's STEP rest level high; the testbench then fails 7 of its 16
checks.

## Model against transistors

The model bench takes the baseband roll-off at the tone, each path's response from the source to
the RF-node fundamental (a DC of +/- 60 mV on I, then on Q, with the LO running) and the RF-node
to RFOUT gain with LO0 held, and compares the wanted sideband with a whole-circuit run on
transistors at the same corner. That run is the chain deck with the tone from 10 ns and its window
from 300 ns (482.86 ns, no muted reading), at the chain's step control, run as its own ngspice
process beside the block runs.

| Corner | Roll-off | Source to RF node, I / Q | RF gain | Model (dBm) | Transistors (dBm) | Error (dB) |
|---|---|---|---|---|---|---|
| tt | 0.859 | 0.750 / 0.753 | 1.612 | -6.64 | -6.50 | 0.14 |
| ss_cold | 0.833 | 0.732 / 0.736 | 1.536 | -7.54 | -7.46 | 0.08 |
| ss_hot | 0.832 | 0.706 / 0.708 | 1.374 | -8.84 | -8.66 | 0.19 |
| ff_hot | 0.884 | 0.741 / 0.743 | 1.513 | -7.05 | -6.89 | 0.16 |

Counter-IM3 in the model has three parts, each from block runs at the same corner: the
transconductor's third order from its DC sweep, the pair's even-order current into the tank's
common-mode impedance near 2 f_LO (an ac run of the tank and cascodes), remixed with the tone and
the LO third-harmonic image, and each path's HD3 with the followers driving the switched RF node
(the RF-node fundamental at three DC levels of each sign). The LO third-harmonic image is taken
from the path runs as a complex ratio to the wanted tone, and the transconductor's terms and the
paths' HD3 add as phasors. The model's LO leakage is the RF-node f_LO of a zero-baseband run read
after 80 ns.

| Corner | Counter-IM3, model / transistors (dBc) | Error (dB) | Model LO leakage (dBc) |
|---|---|---|---|
| tt | -61.8 / -56.9 | 4.89 | -76.6 |
| ss_cold | -55.1 / -53.9 | 1.23 | -78.8 |
| ss_hot | -59.1 / -55.2 | 3.94 | -78.6 |
| ff_hot | -65.7 / -59.7 | 5.92 | -74.1 |

The row model_cim3_agreement (at most 3 dB) is missed at tt, ss_hot and ff_hot and stands in
signoff/pending. The worst-phase sum of the same terms read 1.8, 0.8, 3.1 and 2.9 dB, but the
terms themselves are off: in side-by-side runs at tt the model's transconductor term reads about
9 dB under the transconductor product that the chain shows (RFOUT's counter-to-wanted ratio less
the RF node's), so the agreement of the sum rested on the path term. The chain's counter-IM3
looks like the transconductor's product of the whole switched RF-node waveform, which neither the
DC sweeps with the remix nor a two-tone block bench captures; that is the next term to model.

Supply power is 39.13 mW at tt, 32.54 mW at ss_cold, 33.67 mW at ss_hot and 46.50 mW at ff_hot (chain, over the FFT window). The specification holds it at tt
only.

## Long records

Three records are too long for CI and run as make targets.

`make lte` runs one period (3.657 us) of a 16-tone record (273.4 kHz spacing, seed 171, 9.36 dB
crest factor on the complex envelope, at the chain tone's rms) through the whole circuit on
transistors at tt and ff_hot, and puts the same record through the static model
(doc/lte_record.md). The run was made before the LO gates' first inverters grew, the divider's
clock-absent hold and the detector's smaller smoothing, and was not repeated after them.

| Figure | tt | ff_hot |
|---|---|---|
| ACLR at 5 MHz, worse side, transient (static model) (dBc) | -51.7 (-64.1) | -54.4 (-65.4) |
| Gate peak a side (mV) | 161 | 157 |
| Drain current a side, peak / least / bias (mA) | 11.5 / 0.09 / 3.06 | 10.8 / 0.19 / 3.31 |
| Least follower sink Vds against its Vdsat (mV) | 134 / 99 | 115 / 118 |
| Largest cascode Vds (V), nfet_g5v0d10v5 | 2.16 | 2.28 |

At the record's peaks the far side of the transconductor pair falls under a tenth of its bias
(0.29% of the period at tt), so the pair runs class-AB there, and the ACLR above is what that
costs. The specification has no ACLR row. The gate peak over the plan's LTE condition and the
sink's brief exit from saturation at ff_hot are listed in signoff/pending.

`make duty` runs the chain against the clock's duty (see Clock duty).

`make mismatch-long` runs the mismatch bench at ss_cold with 100 fixed-seed samples, of which the
first 30 are CI's (doc/mismatch_long.md). It ran on the circuits before the cascode change; its
figures are taken at the RF node, ahead of the cascodes.

| Mismatch row, 100 samples at ss_cold | Limit | Mean | Sigma | Worst |
|---|---|---|---|---|
| LO quadrature skew | at most 2.5 deg | 0.34 deg | 0.27 deg | 1.42 deg |
| I/Q path gain mismatch | at most 4% | 0.89% | 0.69% | 3.86% |
| Follower pair offset (200 pairs) | at most 2.5 mV | 0.22 mV | 0.17 mV | 0.81 mV |
| Image rejection | at least 30 dBc | 49.9 dBc | 8.6 dB | 34.1 dBc |
| LO leakage | at most -30 dBc | -51.4 dBc | 4.8 dB | -43.2 dBc |

One sample (95) sets the worst skew, gain mismatch and image rejection, well apart from the rest
(the next worst gain mismatch is 2.73%).

## Start-up and bias loop

The chain ramps the supply and IREF in 5 ns, starts the clock at 10 ns, reads the muted detector
over 210 to 250 ns and turns the tone on at 250 ns. The pMOS reference runs six 10 uA units so that
its 2 pF of mirror gates come down in about 20 ns, VCMBB follows, and a weak inverter on NBIAS
drives a follower that charges the 18 pF of sink gates until NBIAS nears its final level, after
which the mirror finishes the charge. Every bias node is within 1% of its final level by 121 ns (VCAS at ss_cold), and the wanted
sideband moves by at most 0.0023 dB between the FFT window and one 40 ns earlier.

The bias block bench (bias_gen with the real followers, switches, transconductor, tank and
detector) holds the RF nodes at 0.35 V through 25 ohm with every LO phase low, so that VCMBB's
own step does not reach VGM through the coupling capacitors, and steps IREF from 10 to 10.5 uA.
NBIAS overshoots its step by 4.1% at ss_cold and 3.5% at ff_hot and settles within 1% in 78 and
70 ns. VGM shows no overshoot at either corner (limit 10%) and settles in 120 and 91 ns. The
crossed bias_block runs (20 corners, schematic, doc/crossed_corners.md) give no VGM overshoot
either.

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
between blocks stay. The chain's run on the extracted core is timed in the README's table of
stages.

![follower_quad](layout_follower_quad.png)

![mixer_switches](layout_mixer_switches.png)

## Crossed corners

Every block bench was run at the crossings that the ranges allow (supply against temperature,
resistors and capacitors against the transistor corner, and sf and fs for the LO), and the DC
test at the five resistor crossings. The LO gap at the switch turn-on stays positive at every LO
crossing (least 2.22 deg at fs_hot_hv, CI run of 6736654), and a good part passes the DC test at every resistor crossing;
both are rows of signoff/crossed.toml, run in CI on the schematic. The follower DC spans 0.291 to
0.415 V in bb_block and 0.289 to 0.453 V with the switches open in bias_block, which stays listed
in signoff/pending. The runs and their figures are in doc/crossed_corners.md.

## Blocks

The switch resistance below is from the bb_block run of the crossed-corner sweep (signoff sim
of signoff/crossed.toml, schematic): 10.7 ohm at tt.

| Cell | Content |
|---|---|
| bb_rcfilter | 0.25 kohm res_high_po (2.85 um wide) and 4.94 pF MIM a side; 9.4 MHz with the 3 kohm source |
| follower_quad | nfet_01v8 followers W = 1000 um, L = 0.5 um, body on source in deep n-well; sinks W = 1000 um, L = 0.5 um with 14 ohm degeneration (17 strips), 2.5 mA each; drawn |
| mixer_switches | eight nfet_01v8 W = 100 um, L = 0.15 um, 10.7 ohm at tt; drawn |
| lo_divider | clock select, two clocked-inverter latches with keepers, master transparent while the clock is low; a NOR and a NAND of the clock pins hold every phase off and the latches in reset while both pins sit at one level |
| lo_gate | NAND3 and a three-stage buffer a phase, 12 um first inverter pMOS, 26/96 um final driver |
| bias_gen | IREF mirrors into a six-unit pMOS reference; replica follower over 15.6 kohm for VCMBB; 1/20 sink replica for NBIAS with a start-up follower; 1/9 half-circuit replica with a thick-oxide cascode for VGM, and VCAS 0.6 V above it; pMOS diode for VDETB |
| gm_cascode | 16 pF coupling, 1.16 kohm gate bias, 2 x 540 um nfet_01v8 at L = 0.15 um a side with 5 ohm degeneration, nfet_g5v0d10v5 cascodes of 1000 um at L = 0.5 um, 3.2 mA a side |
| rf_tank | centre-tapped coil, two 10.81 nH halves coupled by k = 0.7 (36.74 nH differential, 3.24 nH common mode a side), 10.1 ohm each for Q = 8, MIM tuning to 709 MHz at tt (671 MHz at ss_hot, rf_block) |
| rf_balun | 10 pF MIM DC blocks, lattice of 34.8 nH (Q = 8) and 1.47 pF |
| power_det | pMOS squaring pair on 50 fF taps, 16 kohm load with 0.33 pF, 20 kohm and 0.33 pF smoothing |
| atb_gate | CMOS pass gates W = 1 um, L = 0.15 um, sized for under 5 fF on each RF node |

## Plots

The spectrum and LO plots are drawn by doc/plots.py from the chain run at tt of the CI run of
ca3f002 (extracted core), and the layout pictures by doc/layout_plots.py from the built GDS.

![RFOUT spectrum at tt](rfout_spectrum_tt.png)

![LO phases at tt](lo_phases_tt.png)
