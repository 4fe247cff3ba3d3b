.subckt band_ctrl BAND LOEN RSTB BANDB LOENL RSTBL ENM VDETL VDETM VDET VDD VSS

* BAND INVERTER
Xband_p BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; static, drives six gates
Xband_n BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, drives six gates

* LOW-BAND LO ENABLE
Xloenl_na_p loenl_b LOEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xloenl_nb_p loenl_b BANDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xloenl_na_n loenl_b LOEN loenl_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xloenl_nb_n loenl_s BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xloenl_p LOENL loenl_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eight NAND3 enable gates
Xloenl_n LOENL loenl_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; eight NAND3 enable gates

* LOW-BAND DIVIDER RESET
Xrstbl_na_p rstbl_b RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xrstbl_nb_p rstbl_b BANDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xrstbl_na_n rstbl_b RSTB rstbl_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xrstbl_nb_n rstbl_s BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xrstbl_p RSTBL rstbl_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider reset gates
Xrstbl_n RSTBL rstbl_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; divider reset gates

* MID-BAND LO ENABLE
Xenm_na_p enm_b LOEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xenm_nb_p enm_b BAND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xenm_na_n enm_b LOEN enm_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xenm_nb_n enm_s BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static control
Xenm_p ENM enm_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lo_mid enable gates
Xenm_n ENM enm_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lo_mid enable gates

* DETECTOR SELECT
* Each detector keeps its own load and smoothing, and only the selected one
* reaches VDET. Joined, the idle detector's 36 kohm would halve the other's step.
Xdetl_n VDETL BANDB VDET VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1.4 kohm from 1 V into 1 kohm at tt, for a DC meter
Xdetl_p VDETL BAND VDET VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1.4 kohm from 1 V into 1 kohm at tt, for a DC meter
Xdetm_n VDETM BAND VDET VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1.4 kohm from 1 V into 1 kohm at tt, for a DC meter
Xdetm_p VDETM BANDB VDET VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1.4 kohm from 1 V into 1 kohm at tt, for a DC meter

.ends band_ctrl
