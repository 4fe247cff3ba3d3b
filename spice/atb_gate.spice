.subckt atb_gate RFP RFN TEST ATBP ATBN VDD VSS

* TEST INVERTER
XIN TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
XIP TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, 2x for balance

* PASS GATES
XNP RFP TEST ATBP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ under 5 fF on RF
XPP RFP TESTB ATBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ under 5 fF on RF
XNN RFN TEST ATBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ under 5 fF on RF
XPN RFN TESTB ATBN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ under 5 fF on RF

* ESTIMATED WIRE LOAD
CWP ATBP VSS 5f
CWN ATBN VSS 5f
CWT TESTB VSS 2f

.ends atb_gate
