.subckt rf_tank OUTP OUTN VDD coupling=0.7

* INDUCTOR
* The kit has no inductor model. The centre-tapped coil is two ideal coupled
* halves, each with the series R that gives Q = 8 at 700 MHz, wound so that
* the differential current aids. Each half is sized for 36.74 nH across the
* tank at any coupling, so the tuning holds while the common-mode inductance,
* L (1 - k) a side, follows the coupling.
lp OUTP TP {36.74n / (2 * (1 + coupling))} ; 10.81 nH at k = 0.7
rlp TP VDD 10.1 ; Q = 8 at 700 MHz
ln TN OUTN {36.74n / (2 * (1 + coupling))} ; 10.81 nH at k = 0.7
rln VDD TN 10.1 ; Q = 8 at 700 MHz
kcoil lp ln {coupling} ; symmetric on-chip coil

* TUNING
xct OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 ; 709 MHz at tt, 671 MHz at ss_hot (high capacitor corner)

* WIRE LOAD
cwp OUTP VDD 20f ; estimated wire load
cwn OUTN VDD 20f ; estimated wire load

.ends rf_tank
