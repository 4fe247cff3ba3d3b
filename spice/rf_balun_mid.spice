.subckt rf_balun_mid OUTMP OUTMN RFOUTM VSS

* DC BLOCKS
* Small enough to take part in the match, so the balun looks capacitive across
* the tank and the coil resonates with it.
xbp OUTMP AP sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 ; 0.6 pF, tank sits at VDD
xbn OUTMN AN sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 ; 0.6 pF, tank sits at VDD

* LATTICE
* Centred at 1.98 GHz, above the tank, which widens the response so that one
* setting covers 1710 to 1980 MHz at every MIM corner. The inductors have the
* series R for Q = 8 at 1.85 GHz.
lu AP LU 13.71n ; 170 ohm at 1.98 GHz
rlu LU RFOUTM 19.92 ; Q = 8 at 1.85 GHz
lg AN LG 13.71n ; 170 ohm at 1.98 GHz
rlg LG VSS 19.92 ; Q = 8 at 1.85 GHz
xcu AN RFOUTM sky130_fd_pr__cap_mim_m3_1 w=15.21 l=15.21 ; 0.47 pF, 170 ohm at 1.98 GHz
xcg AP VSS sky130_fd_pr__cap_mim_m3_1 w=15.21 l=15.21 ; 0.47 pF, 170 ohm at 1.98 GHz

* WIRE LOAD
cwap AP VSS 30f ; estimated wire load
cwan AN VSS 30f ; estimated wire load
cwo RFOUTM VSS 50f ; estimated wire load

.ends rf_balun_mid
