# Noise attempt 7: more sink degeneration

## Change

The follower sinks' degeneration strips went from l = 2.91 to 5.82 um (14 to 24 ohm), with the
bias_gen replica XRNB lengthened from 3 to 6 um to match, so that the sinks' current noise
reaches the follower outputs through more degeneration.

## Run

`signoff sim CONFIG noise --corner tt --schematic`, CONFIG a copy of signoff/recqmod.toml with
the changed follower_quad and bias_gen schematics, against the committed cells run the same way.
The headroom was read with `signoff sim CONFIG bb_block --corner ss_cold_rlow --schematic`,
CONFIG a copy of signoff/crossed.toml with the bb_block deck's sink reference XRNB at l = 16.6 um,
and the power with `signoff sim CONFIG chain --corner tt --schematic`. Schematic.

## Figure

| Figure | Baseline | Attempt 7 |
|---|---|---|
| Followers and sinks, held | -151.23 dBc/Hz | -151.61 dBc/Hz |
| Total, held | -147.65 dBc/Hz | -147.82 dBc/Hz |
| Total, fold | -147.71 dBc/Hz | -147.87 dBc/Hz |
| Sink Vds at an LTE trough, bb_block, ss_cold_rlow | 136 mV | 108 mV |
| Supply power, chain, tt | 39.05 mW | 39.13 mW |

Every chain row was met at tt with it.

## Why it was not adopted

It gains 0.17 dB against a 2.3 dB shortfall. The sink tail rose from 35 to 59 mV at tt, so at
an LTE trough at ss_cold_rlow the sink keeps 108 mV against a Vdsat near 85 mV, about 23 mV of
margin and under the plan's 150 mV. This is near the most degeneration that the headroom allows.
