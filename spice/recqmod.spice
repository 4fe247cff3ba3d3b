.subckt recqmod VDD VSS BBIP BBIN BBQP BBQN VCMBB IREF CLKP CLKN RFOUT VDET
+ TEST STEP RSTB LOEN ATBP ATBN BAND RFOUTM

* BASEBAND
Xfilter_i BBIP BBIN FIP FIN VSS bb_rcfilter
Xfilter_q BBQP BBQN FQP FQN VSS bb_rcfilter
Xfollow FIP FIN FQP FQN OIP OIN OQP OQN NBIAS VDD VSS follower_quad
Xmix OIP OIN OQP OQN RFP RFN LO0 LO90 LO180 LO270 VSS mixer_switches
Xatb RFP RFN TEST ATBP ATBN VDD VSS atb_gate

* FOLLOWER WELLS
* Each follower's two p-wells sit on its output over the deep n-well on VDD.
* Magic extracts no well diode, so the junction is placed here from the drawn
* well area (321 fF at tt). The extraction also books the same junction as a
* linear 124 fF of overlap, and both are kept: the node then carries 124 fF
* more than the silicon, which errs toward less wanted power and slower RF-node
* settling, where Magic's figure alone would be 197 fF light.
XDIP OIP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDIN OIN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQP OQP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQN OQN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4

* RF
Xgm RFP RFN VGM VCAS OUTP OUTN VSS gm_cascode
Xtank OUTP OUTN VDD rf_tank
Xbalun OUTP OUTN RFOUT VSS rf_balun
Xdet OUTP OUTN VDETB VDETL VDD VSS power_det

* LO
Xdiv CLKP CLKN STEP TEST RSTBL I IB Q QB VDD VSS lo_divider
Xgate I IB Q QB LOENL LO0 LO90 LO180 LO270 VDD VSS lo_gate

* MID BAND
Xmixm OIP OIN OQP OQN RFMP RFMN LOM0 LOM90 LOM180 LOM270 VSS mixer_switches_mid
Xgmm RFMP RFMN VGMM VCASM OUTMP OUTMN VSS gm_mid
Xtankm OUTMP OUTMN VDD rf_tank_mid
Xbalunm OUTMP OUTMN RFOUTM VSS rf_balun_mid
Xdetm OUTMP OUTMN VDETB VDETM VDD VSS power_det
Xlom CLKP CLKN ENM IBM LOM0 LOM90 LOM180 LOM270 VDD VSS lo_mid

* BAND SELECT
Xband BAND LOEN RSTB BANDB LOENL RSTBL ENM VDETL VDETM VDET VDD VSS band_ctrl

* BIAS
Xbias IREF NBIAS VCMBB VGM VCAS VDETB BAND BANDB VGMM VCASM IBM VDD VSS bias_gen

* ESTIMATED WIRE LOADS
* Filter outputs run about 40 um to the follower gates
Cw_fip FIP VSS 8f
Cw_fin FIN VSS 8f
Cw_fqp FQP VSS 8f
Cw_fqn FQN VSS 8f
* Follower outputs to the switch array, about 60 um of wide metal
Cw_oip OIP VSS 15f
Cw_oin OIN VSS 15f
Cw_oqp OQP VSS 15f
Cw_oqn OQN VSS 15f
* RF node from the switches to the coupling capacitors
Cw_rfp RFP VSS 12f
Cw_rfn RFN VSS 12f
* LO phases from the buffers across the switch array
Cw_lo0 LO0 VSS 20f
Cw_lo90 LO90 VSS 20f
Cw_lo180 LO180 VSS 20f
Cw_lo270 LO270 VSS 20f
* Divider outputs to the gates
Cw_i I VSS 6f
Cw_ib IB VSS 6f
Cw_q Q VSS 6f
Cw_qb QB VSS 6f
* Tank nodes to the balun and detector
Cw_outp OUTP VSS 20f
Cw_outn OUTN VSS 20f
* Bias lines
Cw_nbias NBIAS VSS 10f
Cw_vgm VGM VSS 10f
Cw_vcas VCAS VSS 10f
Cw_vdetb VDETB VSS 5f
* Mid-band RF node, LO phases and bias lines, as the low band's
Cw_rfmp RFMP VSS 12f
Cw_rfmn RFMN VSS 12f
Cw_lom0 LOM0 VSS 20f
Cw_lom90 LOM90 VSS 20f
Cw_lom180 LOM180 VSS 20f
Cw_lom270 LOM270 VSS 20f
Cw_outmp OUTMP VSS 20f
Cw_outmn OUTMN VSS 20f
Cw_vgmm VGMM VSS 10f
Cw_vcasm VCASM VSS 10f
.ends recqmod
