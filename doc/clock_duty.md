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

| Clock duty (%) | tt, image rejection (dBc) | ss_cold, image rejection (dBc) |
|---|---|---|
| 48 | 30.3 | not run (timed out) |
| 49 | 36.4 | 35.7 |
| 50 | 69.1 | 61.8 |
| 51 | 36.0 | 34.9 |
| 52 | 30.1 | 29.1 |

The runs were made on the committed circuits, in two sittings on a loaded machine, and four of
them passed signoff's 30-minute limit in the first. Those were run again alone; the ss_cold run
at 48% passed the limit a second time and was not repeated, so its cell is empty. The table was
put together by hand from the runs' printed figures, not by doc/records.py. Across the sweep
wanted power moves by under 0.01 dB and counter-IM3 by under 0.1 dB, because a duty error moves
the Q edges without changing the fundamental's size.

## What the clock source must hold

A duty of 50% + e skews the quadrature by e x 180 deg, and the table follows it: 1% of duty
takes image rejection to about 35 to 36 dBc with no mismatch, and 2% takes it to the 30 dBc limit (29.1 dBc at ss_cold at 52%, a miss). The mismatch rows leave a worst
30-sample gain mismatch near 2.7% at 50% duty, so the duty error must stay within about 1% for
the specification's 30 dBc to hold with the mismatch budget. The datasheet therefore requires a
clock with CLKP high for 49 to 51% of each period and CLKN its complement.

## Duty corrector

We weighed a duty-cycle corrector ahead of the divider and did not add one. A corrector needs a
loop that measures the duty and trims an edge, with its own start-up, stability and mismatch to
be shown at every corner, and its offset then sets the skew in place of the source's. It also
draws current at 1.4 GHz from a supply row that has under 1 mW left at tt. The clock comes from
outside the IP, where holding a stated duty band at the source is the simpler requirement, so we
state the band in the datasheet instead.
