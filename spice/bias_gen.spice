.subckt bias_gen IREF NBIAS VCMBB VGM VCAS VDETB BAND BANDB VGMM VCASM IBM VDD VSS

* IREF INPUT
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 uA diode, small gate for a fast start
XNPMOS1 PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 6 x 10 uA to the pMOS reference
XNPMOS2 PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPMOS3 PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPMOS4 PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPMOS5 PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNPMOS6 PREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDET VDETB IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 10 uA out of VDETB

* PMOS MIRROR
* Short pMOS at a low overdrive keeps the VCAS source in saturation with 0.23 V
* across it at 1.62 V (bias_block at ss_cold, against a Vdsat of 0.12 V). The
* reference runs six units at 60 uA because PREF
* carries about 2 pF of mirror gates, which 10 uA took 60 ns to pull down at
* ss_cold.
XPREF1 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 10 uA unit
XPREF2 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREF3 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREF4 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREF5 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREF6 PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPCM VCMBB PREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 25 uA, 2.5 units
XPNB NBIAS PREF VDD VDD sky130_fd_pr__pfet_01v8 w=106.4 l=0.5 nf=13 ad=13.8 as=15.4 pd=119.7 ps=135.1   $ 133 uA, 13.3 units
XPGM VCAS PGM VDD VDD sky130_fd_pr__pfet_01v8 w=284.8 l=0.5 nf=36 ad=41.3 as=42.5 pd=303.3 ps=312.2   $ 356 uA, 35.6 units

XPLOM1 IBM PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 20 uA to lo_mid
XPLOM2 IBM PREF VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BAND STEERING
* Each transconductor's mirror takes its gate from PREF through a pass gate
* only in its own band. In the other band the gate is pulled to VDD and the
* cascode line to VSS, so that pair carries no current.
XSGML_N PREF BANDB PGM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gate line only, no DC
XSGML_P PREF BAND PGM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate line only, no DC
XSGML_UP PGM BANDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirror off in the mid band
XSGML_DN VCAS BAND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascodes off in the mid band
XSGMM_N PREF BAND PGMM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gate line only, no DC
XSGMM_P PREF BANDB PGMM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gate line only, no DC
XSGMM_UP PGMM BAND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirror off in the low band
XSGMM_DN VCASM BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascodes off in the low band

* BASEBAND COMMON MODE
* Replica follower at 1/100 of a follower's width and current, body on source
* in its own p-well, over res_high_po. With the switches open the followers
* sit at 0.367 V at tt and 0.345 to 0.419 V over the locked corners
* (bias_block). The level follows the poly corner, down to 0.289 V at
* ss_cold_rlow and up to 0.453 V at ff_hot_rhigh.
XMCM VCMBB VCMBB VCMS VCMS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 1/100 follower
XDCM VCMS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=26   $ replica p-well
XRCM VCMS VSS VSS sky130_fd_pr__res_high_po w=1 l=48.8   $ 15.6k, sets the follower level

* FOLLOWER SINK REFERENCE
* 1/20 of a sink with 20 times its degeneration, run at 133 uA because the
* five-finger replica falls in another model bin; that gives 2.5 mA a sink at tt.
XMNB NBIAS NBIAS NBS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 1/20 sink
XRNB NBS VSS VSS sky130_fd_pr__res_high_po w=5 l=3   $ 20x sink degeneration
XCNB NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, common-mode filter

* NBIAS START-UP
* The mirror alone takes about 80 ns to charge the sink gates. While NBIAS is
* under the threshold of the weak inverter, KICK is high and the follower pulls
* NBIAS up; above it KICK falls and under 1 uA remains in the inverter. The
* threshold sits about 0.1 V under NBIAS's final level (tt, ss, ff, sf and fs
* checked), so the mirror always finishes the charge.
XKP KICK NBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, low threshold
XKN KICK NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sets the threshold
XKF VDD KICK NBIAS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 1 mA into 18 pF

* TRANSCONDUCTOR BIAS
* Replica of one half-circuit at 1/9 width with 9x degeneration, cascode
* included so that its main device sees the pair's Vds. VGM charges the two
* 16 pF coupling capacitors through the gate resistors at power-up, and the
* 356 uA of the replica does it in about 60 ns.
XRCAS VCAS VGM VSS sky130_fd_pr__res_high_po w=2 l=9.96   $ 1.7k, VCAS 0.56 to 0.67 V over VGM
XMCAS VGM VCAS GMD VSS sky130_fd_pr__nfet_g5v0d10v5 w=111 l=0.5 nf=11 ad=30.3 as=30.3 pd=127 ps=127   $ cascode replica
XMGM GMD VGM GMS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=16 ad=17.4 as=18.5 pd=126.6 ps=134.6   $ gm device replica
XRGM GMS VSS VSS sky130_fd_pr__res_high_po w=12.73 l=0.5   $ 9x the degeneration
XCGM VGM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, VGM decoupling

* MID TRANSCONDUCTOR BIAS
* Replica of one gm_mid half-circuit at 1/10 width with 10x the degeneration,
* cascode included. The current is 1/10.3 of 2.5 mA, trimmed to the pair
* current at tt, and the resistor sets VCASM about 0.53 V over VGMM.
XPGMM VCASM PGMM VDD VDD sky130_fd_pr__pfet_01v8 w=194.4 l=0.5 nf=24 ad=27.3 as=29.6 pd=205.4 ps=213.5   $ 243 uA, 24.3 units
XRCASM VCASM VGMM VSS sky130_fd_pr__res_high_po w=2 l=12.3   $ 2.2k, VCASM - VGMM
XMCASM VGMM VCASM GMDM VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=8 as=12 pd=34 ps=51   $ cascode replica
XMGMM GMDM VGMM GMSM VSS sky130_fd_pr__nfet_01v8 w=37.5 l=0.15 nf=5 ad=6.53 as=6.53 pd=46.74 ps=46.74   $ gm device replica
XRGMM GMSM VSS VSS sky130_fd_pr__res_high_po w=28.65 l=0.5   $ 10x the degeneration
XCGMM VGMM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF, VGMM decoupling

* DETECTOR BIAS
XPDET VDETB VDETB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ half a detector device

* ESTIMATED WIRE LOAD
CWREF IREF VSS 10f
CWPREF PREF VSS 10f
CWCM VCMBB VSS 10f

.ends bias_gen
