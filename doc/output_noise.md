# Output noise

Recqmod's output noise at f_LO +/- 31 MHz is set on the baseband side, by the 3 kohm sources
seen through the RC filter and by the source followers with their sinks, and on the RF side by
the transconductor. The row asks for at most -150 dBc/Hz at tt. The noise bench reads -147.79
dBc/Hz on the extracted core, and none of the levers we ran closes the gap, so we judge the row
out of reach in this architecture at 1.8 V and 40 mW.

Every figure below comes from `signoff sim CONFIG BENCH --corner CORNER` run from the project
root, on the circuits before the transconductor's cascodes became thick-oxide devices. The
sign-off run of commit 7cac735, with those cascodes, reads -147.81 dBc/Hz (transconductor
-154.86, followers -151.66, sources and filter -152.46) and 38.95 mW at tt, which changes none of
the conclusions. "Extracted" means signoff/recqmod.toml as committed, which simulates the folded extraction
of follower_quad and mixer_switches. "Schematic" means the same run with `--schematic`. A variant
of a drawn cell shows only on the schematic, so each such variant is compared against the
schematic baseline. Scratch configurations were copies of signoff/recqmod.toml (or
signoff/crossed.toml for bb_block) with a `schematic` key on the changed cells.

## Method

ngspice has no periodic noise analysis, so the noise bench (benches/noise_bench.py) combines
.noise runs of the whole circuit through the model:

- The baseband run takes .noise at the I follower outputs at 31 MHz and books the 3 kohm sources
  and the on-chip filter resistors against the tone at the same node. The LO fundamental carries
  both to f_LO +/- 31 MHz with the tone, so the ratio is kept as it is.
- The held run holds LO0 on through the test controls and takes .noise at RFOUT at f_LO - 31 MHz
  and f_LO + 31 MHz. One switch pair is always on, so every device after the filter is seen at
  the output frequency itself. The wanted sideband comes from the path-gain runs, and the worse
  side is reported as noise_dbc_hz.
- The fold cross-check (model/fold.py) tests whether the held level stands for the switched
  circuit. Each follower reaches the differential RF node through p0(t) - p180(t), whose
  coefficients c_k are nonzero for odd k only (2 |c_1| = 2 sqrt(2)/pi at 90 deg). The density at
  f is the sum over odd k of both signs of |c_k|^2 S(|k f_LO - f|), for the I and the Q path.
  The bench takes S from .noise at the I follower outputs with LO0 held (so the RF node loads
  them as in use) at 31 MHz and at 2m f_LO +/- 31 MHz up to the 9th harmonic, with the
  coefficient power left above the 9th booked at the 7 GHz density. It scales the held follower
  line by the fold over the held density and prints noise_followers_fold_dbc_hz,
  noise_fold_over_held_db and noise_fold_total_dbc_hz.

A white S gives exactly the held level, because the coefficient power of each path is 1/2 at 90
deg and the two paths add to one. The follower-side density is not white. At 31 MHz it is 2.8 dB
(schematic) to 3.3 dB (extracted) above its 731 MHz value, because flicker is still present and the
filter's impedance at the gate is comparable with the gate capacitance. Near 2 f_LO it is 2.6 to
3.3 dB below. The two effects nearly cancel, so the held level stands for the fold at the
baseline.

| Run, tt | noise_dbc_hz (held) | followers, held | followers, fold | fold total |
|---|---|---|---|---|
| signoff/recqmod.toml noise (extracted) | -147.79 | -151.52 | -151.41 | -147.74 |
| signoff/recqmod.toml noise --schematic | -147.65 | -151.23 | -151.36 | -147.71 |

The fold moves the extracted total by 0.05 dB, so the row figure stays the held estimate. The
seven added .noise analyses take the bench from about 95 s to about 165 s at tt. Once a filter sits
at the follower outputs the held level no longer stands for the fold (attempt 6 below), and the
fold total must then be the row figure.

## Contributors at tt

The lines below are from the extracted run above. Each is a density over the wanted sideband
(-6.47 dBm at RFOUT).

| Contributor | dBc/Hz | Physics |
|---|---|---|
| 3 kohm sources and filter resistors | -152.46 | 4kT R through the filter pole (9.35 MHz), against the tone through the same pole |
| followers and sinks | -151.52 | channel noise of the follower pair and the degenerated sinks, 31 MHz flicker |
| transconductor | -155.02 | 4kT (gamma/gm + Rs) of the degenerated pair and its cascodes |
| switches | -163.08 | Ron about 11 ohm in series with the follower |
| balun | -167.31 | loss at its kT bound |
| tank | -169.78 | loss at its kT bound |
| total | -147.79 | |

**Sources and filter.** The 6.5 kohm of each pair (two 3 kohm sources and two 0.25 kohm
res_high_po) gives 4kT R |H(31 MHz)|^2 at the follower gates, and the tone sees |H(5.47 MHz)|^2.
With the corner at 9.35 MHz (bb_block, tt, schematic) that is -152.2 dBc/Hz by hand, as the
bench reads. The sources are the specification's stimulus, so only the on-chip 0.25 kohm is ours
(about 0.35 dB of the line if it were removed). A lower corner lowers this line but lowers the
tone, which raises every other line by the same amount. A first-order estimate keeps the total flat
to within 0.2 dB between 6.6 and 10 MHz, while the wanted power at ss_hot falls with the corner.

**Followers and sinks.** The op of the held deck (schematic, tt) gives each follower 2.50 mA and
gm 40.2 mS (gm/Id of 16, moderate to weak inversion), and each sink 2.50 mA, gm 39.5 mS and
Vdsat 99 mV over 35 mV of degeneration. In the kit's models the channel noise is near 4kT x 2 to
2.3 gm, so each follower puts about 4kT x 57 ohm on its output. By hand, the sink's current
noise through 1/gm adds about half as much again, and its degeneration is what attempt 7 raises.
Width does not help in weak inversion, because gm follows the current (earlier attempts 1 to 4).
Halving the line would need about twice the follower current, 10 mA more, or 18 mW.

**Transconductor.** The pair runs 3.2 mA a side at about 54 mS with 5 ohm of degeneration, and the
kit's channel noise (gamma near 2) puts its line near -155 dBc/Hz against the wanted level at the
RF node. More gm costs current (6.4 mA today, 11.5 mW for a doubling), and less degeneration
costs counter-IM3 and the LTE condition Vov_eff (1 + gm Rs).

**Tank and balun.** A matched loss gives at most kT at its output, -167.4 dBc/Hz against -6.47
dBm. Both lines sit at that bound and nothing is left to gain.

## Why the row is out of reach

The baseband-side lines are ratios fixed before the switches. Sources, filter and
followers alone sum to -148.95 dBc/Hz on the extracted run, which is already 1 dB over the limit,
whatever the RF side does. With every other line as it is, the total reaches -150 only when the
follower line falls to -164 dBc/Hz, 12.5 dB under today's. With the followers removed altogether
the total would still be -150.17 dBc/Hz. Each lever that remains is measured below, and the three
circuit levers together give -148.55 dBc/Hz (fold total, schematic).

The supply leaves 0.90 mW at tt (chain, 39.10 mW on the extracted core, with the clock-absent
hold and the larger LO gate inverters), about 0.5 mA, which is worth about 0.2 dB on the follower
line. The row therefore needs about 10 mA more in the followers
and a lower source noise at the same time, and neither fits in 40 mW at 1.8 V with the
specification's 3 kohm stimulus.

## Attempts

Attempts 1 to 5 are the earlier record in doc/design_failures.md (noise bench at tt, schematic
of an earlier design, ideal 25% fundamental). Attempts 6 to 9 are the four levers, each run with
the present noise bench at tt. A drawn-cell variant is compared with the schematic baseline
(-147.65 held, -147.71 fold).

| # | Change | Run | Targeted line | Total | Power |
|---|---|---|---|---|---|
| 1 | Followers 500 um wide | bb_block, schematic | 0.3 dB over the plan | not run | |
| 2 | Followers 1000 um, L = 0.5 um | noise, schematic | -152.0 | -148.5 | |
| 3 | Followers 2 x 1000 um | noise, schematic | -152.0 | -148.6 | |
| 4 | Followers at L = 1 um | noise, schematic | -150.5 | -147.8 | |
| 5 | Sink degeneration doubled | noise, schematic | -152.2 | -148.6 | |
| 6 | 10 pF MIM (70 x 70 um) from each follower output to VSS | noise, schematic | followers -152.68 (fold), -157.30 (held) | -148.30 (fold), -149.48 (held) | no current change |
| 7 | Sink degeneration strips from l = 2.91 to 5.82 um (14 to 24 ohm), bias_gen replica XRNB l from 3 to 6 um | noise, schematic | followers -151.61 (held), -151.74 (fold) | -147.82 (held), -147.87 (fold) | 39.13 mW (chain, tt, schematic) against 39.05 |
| 8 | Filter resistors w from 2.85 to 5.73 um (0.25 to about 0.125 kohm), capacitors 50.5 um square | noise, extracted | sources and filter -152.62 | -147.88 (held), -147.84 (fold) | no current change |
| 9 | LO buffers scaled to 3/4 (drive1 11 to 8 um, drive2 16 to 12 um p and 13 to 10 um n) | lo_block tt and ff_hot | | stopped: lo_phase_gap fails | 0.31 mA saved |
| 6 to 8 | All three together | noise, schematic | followers -153.19 (fold) | -148.55 (fold), -149.64 (held) | as attempt 7 |

Notes on each:

- Attempt 6. The follower output (about 25 ohm) with 10 pF has its pole near 640 MHz, so the
  terms near 2 f_LO and above fall by 8 to 10 dB against the 31 MHz point. The 31 MHz term
  then carries 95% of the fold, so a larger capacitor cannot gain more than about 0.2 dB. The
  held level drops by 6 dB because it sees the follower at 700 MHz through the capacitor, and it
  would report -149.48 dBc/Hz, which is 1.2 dB better than the fold. The wanted sideband rose
  from -6.32 to -6.06 dBm in the noise bench. Neither the chain nor the ss_hot wanted power was run.
- Attempt 7. The sink tail rose from 35 to 59 mV at tt (op of the held deck, schematic). At an LTE
  trough at ss_cold_rlow, bb_block (crossed configuration, schematic, with its own sink
  reference lengthened to match) reads 108 mV of sink Vds against 136 mV today and a Vdsat near
  85 mV. That run's sink current was 2.66 mA against 2.46 mA for the baseline at the same corner,
  so 108 mV is on the low side. About 23 mV of margin is left, under the plan's 150 mV, so this
  is near the most degeneration the headroom allows. In the whole circuit (op of the held deck,
  tt) the sink current moved from 2.50 to 2.51 mA, and the chain at tt on the schematic reads
  39.13 mW against 39.05 mW for the schematic baseline, with every chain row met.
- Attempt 8. bb_block (schematic) reads the corner at 9.36 MHz at tt and 8.37 MHz at ss_hot,
  against 9.35 and 8.32 MHz, and the path gain at the tone at ss_hot 0.02 dB higher. The chain
  at ss_hot on the schematic reads -8.49 dBm with every chain row met (table below), against
  -8.66 dBm for the committed design on the extracted core.
- Attempt 9. lo_block at tt reads 4.42 mA for the divider and gates (5.25 mA at ff_hot). By hand,
  about 2.5 mA of it charges the eight switch gates (about 0.5 pF a phase at 1.8 V and 700
  MHz), which no smaller chain removes. Scaling the drivers to 3/4 saves 0.31 mA at tt but closes
  the LO gap at ff_hot from 1.95 deg to -0.58 deg (lo_phase_gap, at least 0 deg), so we stopped
  there. The 0.31 mA would have been worth about 0.1 dB on the follower line.

| Chain run | Corner | wanted_dbm |
|---|---|---|
| chain, attempt 8, schematic | ss_hot | -8.49 (at least -9 on the schematic for the R2 margin) |
| chain, attempt 7, schematic | tt | -6.23, against -6.25 for the schematic baseline |

## Runs

| Run | Command |
|---|---|
| baseline, extracted | `signoff sim signoff/recqmod.toml noise --corner tt` |
| baseline, schematic | `signoff sim signoff/recqmod.toml noise --corner tt --schematic` |
| attempts 6, 7, all | `signoff sim CONFIG noise --corner tt --schematic`, CONFIG a copy of recqmod.toml with the changed cells |
| attempt 7 headroom | `signoff sim CONFIG bb_block --corner ss_cold_rlow --schematic`, CONFIG a copy of crossed.toml with the bb_block deck's sink reference XRNB l from 8.3 to 16.6 um |
| attempt 7 power | `signoff sim CONFIG chain --corner tt --schematic` against `signoff sim signoff/recqmod.toml chain --corner tt --schematic` |
| attempt 8 | `signoff sim CONFIG noise --corner tt`, and `chain --corner ss_hot --schematic` |
| attempt 9 | `signoff sim CONFIG lo_block --corner tt,ff_hot` against `signoff sim signoff/recqmod.toml lo_block --corner tt,ff_hot` |

## Attempt 10

We shortened the follower channel from L = 0.5 to 0.3 um at the same 1000 um (100 fingers of
10 um), with the VCMBB replica XMCM in bias_gen shortened to match (l from 0.5 to 0.3 um at
w = 10 um), so that the followers keep their level. The sinks, the filter and the current are
unchanged. Every run is on the schematic, with scratch configurations under build/ whose
`schematic` keys point at the changed follower_quad and bias_gen, and each is set against the
committed cells run the same way.

| Figure | Run | Committed cells | Attempt 10 | Limit |
|---|---|---|---|---|
| Output noise, held | noise, tt | -147.68 dBc/Hz | -148.27 dBc/Hz | at most -150 |
| Output noise, fold total | noise, tt | -147.68 dBc/Hz | -148.26 dBc/Hz | |
| Followers and sinks, held and fold | noise, tt | -151.38, -151.39 dBc/Hz | -152.86, -152.82 dBc/Hz | |
| Wanted sideband in the noise bench | noise, tt | -6.55 dBm | -6.28 dBm | |
| Follower gain | follower_block, ff_hot | 0.9796 | 0.9770 | at least 0.97 |
| Follower gain, least of tt, ss_cold, ss_hot, ff_hot | follower_block | 0.9796 (ff_hot) | 0.9770 (ff_hot) | at least 0.97 |
| Follower level, switches open | bias_block, tt and ss_hot | 0.367, 0.419 V | 0.372, 0.423 V | |
| Sink Vds at an LTE trough | bb_block, ss_cold_rlow | 136.0 mV | 138.8 mV | saturated (Vdsat near 85 mV) |
| Follower pair offset, worst of 30 samples | mismatch, ss_cold | 0.707 mV (mean 0.223, sigma 0.163) | 0.865 mV (mean 0.265, sigma 0.204) | at most 2.5 mV |
| I/Q gain mismatch, worst of 30 samples | mismatch, ss_cold | 2.71% | 2.74% | at most 4% |
| Image rejection, worst of 30 samples | mismatch, ss_cold | 37.2 dBc | 37.1 dBc | at least 30 |
| LO leakage, worst of 30 samples | mismatch, ss_cold | -43.5 dBc | -41.8 dBc | at most -30 |
| Wanted sideband | chain, tt | -6.42 dBm | -6.26 dBm | at least -10 |
| Wanted sideband | chain, ss_hot | -8.57 dBm | -8.42 dBm | at least -10 |
| Supply power | chain, tt | 38.68 mW | 38.71 mW | at most 40 |
| Supply power | chain, ss_hot | 33.31 mW | 33.33 mW | at most 40 |
| Counter-IM3 | chain, tt and ss_hot | -57.1, -53.3 dBc | -57.2, -53.2 dBc | at most -40 |

The follower line falls by 1.5 dB and the total by 0.59 dB, which leaves the row 1.73 dB short.
Part of the gain is the wanted sideband, which rises by 0.27 dB in the noise bench. The costs are
small. The follower gain at ff_hot drops by 0.0026 and stays 0.007 over its limit. The pair
offset grows by 1.22 times at the worst sample and 1.25 times in sigma, against 1.29 for the
inverse square root of the gate area. The replica must take the follower's length so that the
level holds, and with it the level stays within 5 mV of the committed cells at tt and ss_hot, so
the sink headroom at an LTE trough moves by only 3 mV.

We did not adopt it. It leaves the row 1.7 dB short, and adopting it means redrawing the
follower rows of layout/follower_quad.tcl, which are drawn on a 0.79 um finger pitch for 0.5 um
gates that the sinks keep, taking the benches' well-diode areas again from the new p-wells, and
showing every met row again on the new extraction. The runs above cover the chain at tt and
ss_hot only. The chain at ss_cold and ff_hot, the model bench and the DC test were not run with
it.

| Run | Command | Wall time |
|---|---|---|
| noise | `signoff sim CONFIG noise --corner tt --schematic`, CONFIG build/attempt10/recqmod.toml, against `signoff sim signoff/recqmod.toml noise --corner tt --schematic` | 109 s, 116 s, one core each |
| follower gain | `signoff sim CONFIG follower_block --corner tt,ss_cold,ss_hot,ff_hot --schematic`, CONFIG a copy of signoff/follower_quad.toml with the changed cell and its bench's replica XMCM at l = 0.3 um, against signoff/follower_quad.toml | 2 s for the four corners |
| follower level | `signoff sim CONFIG bias_block --corner tt --schematic` and `--corner ss_hot`, CONFIG build/attempt10/recqmod.toml, against signoff/crossed.toml bias_block | 4 s, 6 s |
| sink headroom | `signoff sim CONFIG bb_block --corner ss_cold_rlow --schematic`, CONFIG a copy of signoff/crossed.toml with the changed cells and the bb_block deck's replica XMCM at l = 0.3 um, against signoff/crossed.toml | 24 s each |
| offset | `signoff sim CONFIG mismatch --corner ss_cold --schematic --samples 30 -j 2`, against signoff/recqmod.toml the same way | 1481 s and 1253 s on two cores |
| chain | `signoff sim CONFIG chain --corner tt --schematic` and `--corner ss_hot`, against signoff/recqmod.toml the same way | 442 to 508 s each |
