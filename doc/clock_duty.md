# Clock duty and image rejection

The divider's master latch takes the I edges from one clock edge and the slave the Q edges from
the other, so the Q edges move by e of a clock period when the clock's duty is 50% + e. That is a
skew of e x 180 deg of the LO, whatever the band, and a skew shows as an I/Q gain error: the I
pulses widen and the Q pulses narrow while their centres stay 90 deg apart.

## Run

`make duty` runs the chain (whole circuit on transistors, extracted follower_quad and
mixer_switches, the other cells as schematics) at tt and ss_cold with CLKP high for 48 to 52% of
each period and CLKN its complement, and doc/records.py tabulates the image rejection:

    signoff sim signoff/recqmod.toml chain --corner tt,ss_cold --at duty=0.48,0.49,0.5,0.51,0.52 -j 4 --out build/duty
    python3 doc/records.py duty build/duty/spec/values.csv

| Clock duty (%) | ss_cold | tt |
|---|---|---|
| 48 | 29.9 | 29.8 |
| 49 | 37.0 | 35.9 |
| 50 | 61.6 | 68.1 |
| 51 | 36.0 | 35.4 |
| 52 | 29.4 | 29.6 |

The table is image rejection in dBc, as doc/records.py printed it from the values.csv of one run
of the signoff sim command above (with -j 2) on the chain deck of commit 15757b7, at the step
control that CI uses (20 ps cap, trtol 20, KLU). The ten runs took 3191 CPU-s, 5.3 CPU-minutes a
run. Across the sweep wanted power moves by under 0.01 dB, because a duty error moves the Q edges
without changing the fundamental's size, and counter-IM3 by up to 1.0 dB at tt and 1.6 dB at
ss_cold. Away from 50% the full detector reading no longer meets its 2 mV drift row (up to 12.0
mV at ss_cold and 52%), because the image beats with the wanted tone at 2 f_BB and VDET follows
that beat; the row is judged at 50% alone.

The 49% and 51% points were run again at the chain's reference step control (`--at
reference=1`, 5 ps cap), because an image near -36 dBc is larger than the one that the accuracy
record holds to 1 dB: 36.3 and 36.0 dBc at tt, 35.7 and 34.9 dBc at ss_cold. CI's step control
reads them 0.4 to 1.3 dB high, so the statement below rests on the finer figures.

## What the clock source must hold

A duty of 50% + e skews the quadrature by e x 180 deg, and the table follows it: 1% of duty
takes image rejection to about 35 to 36 dBc with no mismatch, and 2% takes it just under the 30
dBc limit at both corners (29.4 to 29.9 dBc). The mismatch rows leave a worst 30-sample image
rejection of 40.4 dBc at 50% duty (gain mismatch 1.89%), so the duty error must stay within
about 1% for the specification's 30 dBc to hold with the mismatch budget, and less where the
clock's legs are skewed (doc/clock_legs.md). The datasheet therefore requires a
clock with CLKP high for 49 to 51% of each period and CLKN its complement.

## Duty corrector

We weighed a duty-cycle corrector ahead of the divider and did not add one. A corrector needs a
loop that measures the duty and trims an edge, with its own start-up, stability and mismatch to
be shown at every corner, and its offset then sets the skew in place of the source's. It also
draws current at 1.4 GHz from a supply row that has under 1 mW left at tt. The clock comes from
outside the IP, where holding a stated duty band at the source is the simpler requirement, so we
state the band in the datasheet instead.
