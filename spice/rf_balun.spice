.subckt rf_balun OUTP OUTN RFOUT VSS

* DC BLOCKS
xbp OUTP AP sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF, tank sits at VDD
xbn OUTN AN sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF, tank sits at VDD

* LATTICE
* wL = 1/wC = sqrt(Rb * 50) at 700 MHz, with Rb near 470 ohm across the tank.
* The inductors have the series R for Q = 8 at 700 MHz.
lu AP LU 34.8n ; sqrt(Rb * 50) reactance
rlu LU RFOUT 19.13 ; Q = 8 at 700 MHz
lg AN LG 34.8n ; sqrt(Rb * 50) reactance
rlg LG VSS 19.13 ; Q = 8 at 700 MHz
xcu AN RFOUT sky130_fd_pr__cap_mim_m3_1 w=27.07 l=27.07 ; sqrt(Rb * 50) reactance
xcg AP VSS sky130_fd_pr__cap_mim_m3_1 w=27.07 l=27.07 ; sqrt(Rb * 50) reactance

* WIRE LOAD
cwap AP VSS 30f ; estimated wire load
cwan AN VSS 30f ; estimated wire load
cwo RFOUT VSS 50f ; estimated wire load

.ends rf_balun
