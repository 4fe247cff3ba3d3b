.subckt rf_tank_mid OUTMP OUTMN VDD coupling=0.7

* INDUCTOR
* The kit has no inductor model. The centre-tapped coil is two ideal coupled
* halves, each with the series R that gives Q = 8 at 1.85 GHz, wound so that
* the differential current aids. Each half is sized for 38.2 nH across the
* tank at any coupling.
lp OUTMP TP {38.2n / (2 * (1 + coupling))} ; 11.24 nH at k = 0.7
rlp TP VDD 27.75 ; Q = 8 at 1.85 GHz
ln TN OUTMN {38.2n / (2 * (1 + coupling))} ; 11.24 nH at k = 0.7
rln VDD TN 27.75 ; Q = 8 at 1.85 GHz
kcoil lp ln {coupling} ; symmetric on-chip coil

* TUNING
* Most of the tank's capacitance is the cascode drains, the detector and the
* balun, so the MIM is small and the tuning follows the MIM corner less. The
* tank sits above the band because the RF node's settling takes more of the
* wanted tone at the top of the band, and with the balun RFOUTM then peaks
* near 1.87 GHz.
xct OUTMP OUTMN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF, 1.99 GHz at tt with loaded Q 1.9

* WIRE LOAD
cwp OUTMP VDD 20f ; estimated wire load
cwn OUTMN VDD 20f ; estimated wire load

.ends rf_tank_mid
