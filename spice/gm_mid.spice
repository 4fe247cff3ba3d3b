.subckt gm_mid RFMP RFMN VGMM VCASM OUTMP OUTMN VSS

* INPUT COUPLING AND GATE BIAS
xcp RFMP GP sky130_fd_pr__cap_mim_m3_1 w=62.3 l=62.3 ; 7.8 pF, 0.93 of the RF node on the gate
xcn RFMN GN sky130_fd_pr__cap_mim_m3_1 w=62.3 l=62.3 ; 7.8 pF, 0.93 of the RF node on the gate
xrbp VGMM GP VSS sky130_fd_pr__res_high_po w=1 l=6.2 ; 2.39k, 19 ns with the coupling capacitor
xrbn VGMM GN VSS sky130_fd_pr__res_high_po w=1 l=6.2 ; 2.39k, 19 ns with the coupling capacitor

* TRANSCONDUCTOR PAIR
* The pair is kept narrow for its current because its gates are most of the
* RF node's capacitance, which must settle within a 130 ps LO phase. Fingers
* are 7.5 um, as in gm_cascode.
xm1 DP GP SP VSS sky130_fd_pr__nfet_01v8 w=375 l=0.15 nf=50 ad=54.38 as=56.55 pd=389.5 ps=405.08 ; 36.7 mS at 2.5 mA, 0.52 pF at the input
xm2 DN GN SN VSS sky130_fd_pr__nfet_01v8 w=375 l=0.15 nf=50 ad=54.38 as=56.55 pd=389.5 ps=405.08 ; 36.7 mS at 2.5 mA, 0.52 pF at the input

* DEGENERATION
* The poly heads give most of the 2 ohm, so each resistor is short and very
* wide (fifty 5.73 um strips in parallel).
xrsp SP VSS VSS sky130_fd_pr__res_high_po w=286.5 l=0.5 ; 2.05 ohm, gm Rs near 0.08
xrsn SN VSS VSS sky130_fd_pr__res_high_po w=286.5 l=0.5 ; 2.05 ohm, gm Rs near 0.08

* CASCODES
* Thick-oxide devices, as in gm_cascode, because the tank swings above VDD.
* Their drains are part of the tank's capacitance. Source and drain stripes
* are booked at 0.5 um.
xm3 OUTMP VCASM DP VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=80 as=85 pd=336 ps=357 ; Vgs near 1.04 V at 2.5 mA
xm4 OUTMN VCASM DN VSS sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=32 ad=80 as=85 pd=336 ps=357 ; Vgs near 1.04 V at 2.5 mA

* CASCODE GATE DECOUPLING
xcv VCASM VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, holds VCASM at 2 f_LO

* WIRE LOAD
cwgp GP VSS 15f ; estimated wire load
cwgn GN VSS 15f ; estimated wire load
cwdp DP VSS 20f ; estimated wire load
cwdn DN VSS 20f ; estimated wire load
cwsp SP VSS 10f ; estimated wire load
cwsn SN VSS 10f ; estimated wire load
cwop OUTMP VSS 20f ; estimated wire load
cwon OUTMN VSS 20f ; estimated wire load

.ends gm_mid
