.subckt pair IN OUT VDD VSS
XM1 VDD IN OUT OUT sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=6 as=6 pd=42 ps=42
XR1 OUT VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XR2 OUT VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
.ends pair
