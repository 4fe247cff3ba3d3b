.subckt bb_rcfilter INP INN OUTP OUTN VSS

* SERIES RESISTORS
* Most of the filter's resistance is the 3 kohm source, so the on-chip part is
* kept small: its noise and its corner spread are both a share of the total.
XRP INP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=0.95   $ 0.25 kohm, wide for head match
XRN INN OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=0.95   $ 0.25 kohm, wide for head match

* SHUNT CAPACITORS
XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5   $ 4.94 pF, 9.4 MHz with source and gate load
XCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=49.5 l=49.5   $ 4.94 pF, 9.4 MHz with source and gate load

* ESTIMATED WIRE LOAD
CWP OUTP VSS 10f
CWN OUTN VSS 10f

.ends bb_rcfilter
