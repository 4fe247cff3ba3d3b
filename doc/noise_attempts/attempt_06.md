# Noise attempt 6: low-pass at the follower outputs

## Change

A 10 pF cap_mim_m3_1 (70 x 70 um) from each follower output to VSS, so that the follower noise
near 2 f_LO and above, which the LO folds onto f_LO +/- 31 MHz, is filtered before the switches.
The follower output (about 25 ohm) with 10 pF puts the pole near 640 MHz. Nothing else changed and
the supply current did not move.

## Run

`signoff sim CONFIG noise --corner tt --schematic`, where CONFIG was a copy of
signoff/recqmod.toml whose follower_quad schematic carried the four capacitors. It was set
against `signoff sim signoff/recqmod.toml noise --corner tt --schematic` (-147.65 dBc/Hz held,
-147.71 fold). Schematic, tt.

## Figure

| Line | Baseline | Attempt 6 |
|---|---|---|
| Followers and sinks, fold | -151.36 dBc/Hz | -152.68 dBc/Hz |
| Total, fold (the row's figure with a filter at the follower outputs) | -147.71 dBc/Hz | -148.30 dBc/Hz |
| Total, held | -147.65 dBc/Hz | -149.48 dBc/Hz |

With a filter at the follower outputs the held level no longer stands for the switched circuit,
because it sees the follower at 700 MHz through the capacitor, so the fold total is the figure.
The wanted sideband in the noise bench rose from -6.32 to -6.06 dBm.

## Why it was not adopted

The row stays 1.7 dB short. The terms near 2 f_LO and above fall by 8 to 10 dB, after which the
31 MHz term carries 95% of the fold, so a larger capacitor cannot gain more than about 0.2 dB.
Neither the chain nor the ss_hot wanted power was run with it.
