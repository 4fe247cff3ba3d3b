.subckt lo_gate I IB Q QB LOEN LO0 LO90 LO180 LO270 VDD VSS

* The edge that opens a phase drives the top NAND3 device and the edge that closes it
* the middle one, in every phase, so the four paths load I, IB, Q and QB alike.
* The NAND3 nmos are kept weak to delay the rising LO edge against the falling one. A switch
* turns on where its gate passes the follower output level plus its Vth, near 1.06 V at ff_hot
* and 1.18 V at ss_cold, and the first inverter pmos is sized so that about 2 deg of gap stays
* between phases at that level at ff_hot, where the gap is least.
* LO0
Xlo0_start_p lo0_nand I VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; never sets an edge
Xlo0_end_p lo0_nand QB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; pulse edge, matched
Xlo0_enable_p lo0_nand LOEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; LOEN only
Xlo0_start_n lo0_nand I lo0_stack1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo0_end_n lo0_stack1 QB lo0_stack2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo0_enable_n lo0_stack2 LOEN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; in pulse stack
Xlo0_and_p lo0_and lo0_nand VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; pulse edge, matched
Xlo0_and_n lo0_and lo0_nand VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pulse edge, matched
Xlo0_drive1_p1 lo0_pre lo0_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo0_drive1_p2 lo0_pre lo0_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo0_drive1_n lo0_pre lo0_and VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; sharp pre fall
Xlo0_drive2_p1 LO0 lo0_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo0_drive2_p2 LO0 lo0_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo0_drive2_p3 LO0 lo0_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo0_drive2_p4 LO0 lo0_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo0_drive2_p5 LO0 lo0_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo0_drive2_p6 LO0 lo0_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo0_drive2_n1 LO0 lo0_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Xlo0_drive2_n2 LO0 lo0_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Clo0_pre lo0_pre VSS 5f

* LO90
Xlo90_start_p lo90_nand Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; never sets an edge
Xlo90_end_p lo90_nand I VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; pulse edge, matched
Xlo90_enable_p lo90_nand LOEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; LOEN only
Xlo90_start_n lo90_nand Q lo90_stack1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo90_end_n lo90_stack1 I lo90_stack2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo90_enable_n lo90_stack2 LOEN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; in pulse stack
Xlo90_and_p lo90_and lo90_nand VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; pulse edge, matched
Xlo90_and_n lo90_and lo90_nand VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pulse edge, matched
Xlo90_drive1_p1 lo90_pre lo90_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo90_drive1_p2 lo90_pre lo90_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo90_drive1_n lo90_pre lo90_and VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; sharp pre fall
Xlo90_drive2_p1 LO90 lo90_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo90_drive2_p2 LO90 lo90_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo90_drive2_p3 LO90 lo90_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo90_drive2_p4 LO90 lo90_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo90_drive2_p5 LO90 lo90_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo90_drive2_p6 LO90 lo90_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo90_drive2_n1 LO90 lo90_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Xlo90_drive2_n2 LO90 lo90_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Clo90_pre lo90_pre VSS 5f

* LO180
Xlo180_start_p lo180_nand IB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; never sets an edge
Xlo180_end_p lo180_nand Q VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; pulse edge, matched
Xlo180_enable_p lo180_nand LOEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; LOEN only
Xlo180_start_n lo180_nand IB lo180_stack1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo180_end_n lo180_stack1 Q lo180_stack2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo180_enable_n lo180_stack2 LOEN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; in pulse stack
Xlo180_and_p lo180_and lo180_nand VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; pulse edge, matched
Xlo180_and_n lo180_and lo180_nand VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pulse edge, matched
Xlo180_drive1_p1 lo180_pre lo180_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo180_drive1_p2 lo180_pre lo180_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo180_drive1_n lo180_pre lo180_and VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; sharp pre fall
Xlo180_drive2_p1 LO180 lo180_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo180_drive2_p2 LO180 lo180_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo180_drive2_p3 LO180 lo180_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo180_drive2_p4 LO180 lo180_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo180_drive2_p5 LO180 lo180_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo180_drive2_p6 LO180 lo180_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo180_drive2_n1 LO180 lo180_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Xlo180_drive2_n2 LO180 lo180_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Clo180_pre lo180_pre VSS 5f

* LO270
Xlo270_start_p lo270_nand QB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; never sets an edge
Xlo270_end_p lo270_nand IB VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; pulse edge, matched
Xlo270_enable_p lo270_nand LOEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; LOEN only
Xlo270_start_n lo270_nand QB lo270_stack1 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo270_end_n lo270_stack1 IB lo270_stack2 VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; pulse edge, matched
Xlo270_enable_n lo270_stack2 LOEN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; in pulse stack
Xlo270_and_p lo270_and lo270_nand VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; pulse edge, matched
Xlo270_and_n lo270_and lo270_nand VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; pulse edge, matched
Xlo270_drive1_p1 lo270_pre lo270_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo270_drive1_p2 lo270_pre lo270_and VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=1.595 as=3.19 pd=11.29 ps=22.58 ; sharp pre fall
Xlo270_drive1_n lo270_pre lo270_and VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 ; sharp pre fall
Xlo270_drive2_p1 LO270 lo270_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo270_drive2_p2 LO270 lo270_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo270_drive2_p3 LO270 lo270_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo270_drive2_p4 LO270 lo270_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo270_drive2_p5 LO270 lo270_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo270_drive2_p6 LO270 lo270_pre VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=2.32 as=3.093 pd=16.29 ps=21.72 ; two switch gates, 60 ps edges
Xlo270_drive2_n1 LO270 lo270_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Xlo270_drive2_n2 LO270 lo270_pre VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=1.885 as=3.77 pd=13.29 ps=26.58 ; two switch gates, 60 ps edges
Clo270_pre lo270_pre VSS 5f

.ends lo_gate
