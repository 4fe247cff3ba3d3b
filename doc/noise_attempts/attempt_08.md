# Noise attempt 8: smaller filter resistors

## Change

The on-chip filter resistors went from w = 2.85 to 5.73 um (0.25 to about 0.125 kohm a side),
with the filter capacitors enlarged to 50.5 um square so that the corner holds, to lower the
on-chip part of the sources-and-filter line.

## Run

`signoff sim CONFIG noise --corner tt`, CONFIG a copy of signoff/recqmod.toml with the changed
bb_rcfilter schematic, on the extracted core, against `signoff sim signoff/recqmod.toml noise
--corner tt` (-147.79 dBc/Hz held). The corner was read with bb_block and the wanted power with
`signoff sim CONFIG chain --corner ss_hot --schematic`.

## Figure

| Figure | Baseline | Attempt 8 |
|---|---|---|
| Sources and filter | -152.46 dBc/Hz | -152.62 dBc/Hz |
| Total, held | -147.79 dBc/Hz | -147.88 dBc/Hz |
| Total, fold | -147.74 dBc/Hz | -147.84 dBc/Hz |
| Filter corner, bb_block, tt and ss_hot | 9.35, 8.32 MHz | 9.36, 8.37 MHz |
| Wanted sideband, chain, ss_hot | -8.66 dBm (extracted) | -8.49 dBm (schematic) |

## Why it was not adopted

It gains 0.09 dB. The 3 kohm sources are the specification's stimulus, so only the on-chip
resistor is ours, and removing it altogether would be worth about 0.35 dB. With attempts 6 and
7 the three levers together reached -148.55 dBc/Hz (fold, schematic), while the sources, the
filter and the followers alone sum to -148.95 dBc/Hz on the extracted run, so the row is out of
reach in this architecture at 1.8 V and 40 mW.
