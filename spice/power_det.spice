.subckt power_det OUTP OUTN VDETB VDET VDD VSS

* TANK COUPLING AND GATE BIAS
xcp OUTP GP sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, light tank load
xcn OUTN GN sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, light tank load
xrgp VDETB GP VSS sky130_fd_pr__res_high_po w=0.35 l=60 ; 60k, corner near 50 MHz
xrgn VDETB GN VSS sky130_fd_pr__res_high_po w=0.35 l=60 ; 60k, corner near 50 MHz

* SQUARING PAIR
* pMOS, so that the drain current and VDET rise with the RF swing.
xm1 DRN GP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 2x the VDETB reference
xm2 DRN GN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; 2x the VDETB reference

* LOAD AND SMOOTHING
* The smoothing is kept small so that VDET settles within the tester's reading
* after power-up or a change of baseband, with the 2 f_LO ripple still far down.
xrl DRN VSS VSS sky130_fd_pr__res_high_po w=0.69 l=33 ; 16k, 0.65 V at idle
xcd DRN VSS sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 ; 0.33 pF, 2 f_LO ripple
xrf DRN VDET VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; 20k smoothing
xcf VDET VSS sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 ; 0.33 pF, settles a reading in tens of ns

* WIRE LOAD
cwgp GP VSS 5f ; estimated wire load
cwgn GN VSS 5f ; estimated wire load
cwd DRN VSS 10f ; estimated wire load

.ends power_det
