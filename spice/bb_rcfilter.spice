.subckt bb_rcfilter INP INN OUTP OUTN VSS

* SERIES RESISTORS
XRP INP OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=3.13   $ 0.5 kohm, wide for head match
XRN INN OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=3.13   $ 0.5 kohm, wide for head match

* SHUNT CAPACITORS
XCP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=57.2 l=57.2       $ 6.6 pF, 6.6 MHz with source and gate load
XCN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=57.2 l=57.2       $ 6.6 pF, 6.6 MHz with source and gate load

* ESTIMATED WIRE LOAD
CWP OUTP VSS 10f
CWN OUTN VSS 10f

.ends bb_rcfilter
