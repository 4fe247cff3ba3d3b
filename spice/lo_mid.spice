.subckt lo_mid CLKP CLKN EN IBIAS LOM0 LOM90 LOM180 LOM270 VDD VSS

* ENABLE
Xen_inv_p enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xen_inv_n enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* With EN low the IBIAS pin is parked at VDD, so the source that feeds it carries no current
* and the tail gates sit at VSS.
Xbias_park IBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_switch_n IBIAS EN bias VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; transmission gate, with the pmos
Xbias_switch_p IBIAS enb bias VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; transmission gate, with the nmos
Xbias_diode bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 uA reference, same length as the tails
Xbias_off bias enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MASTER LATCH, TRACKS WHILE CLKN IS HIGH
Xmaster_tail master_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; 0.46 mA at tt, 0.44 mA at ss_cold
Xmaster_clock_track master_track CLKN master_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clock pair on the pins
Xmaster_clock_hold master_hold CLKP master_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clock pair on the pins
Xmaster_data_p IB QB master_track VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmaster_data_n I Q master_track VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmaster_keep_p IB I master_hold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmaster_keep_n I IB master_hold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmaster_load_p VDD I VSS sky130_fd_pr__res_high_po w=1.5 l=4.5 ; 0.58 V swing at tt
Xmaster_load_n VDD IB VSS sky130_fd_pr__res_high_po w=1.5 l=4.5 ; 0.58 V swing at tt

* SLAVE LATCH, TRACKS WHILE CLKP IS HIGH
Xslave_tail slave_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; 0.46 mA at tt, 0.44 mA at ss_cold
Xslave_clock_track slave_track CLKP slave_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clock pair on the pins
Xslave_clock_hold slave_hold CLKN slave_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; clock pair on the pins
Xslave_data_p QB I slave_track VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslave_data_n Q IB slave_track VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslave_keep_p QB Q slave_hold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslave_keep_n Q QB slave_hold VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslave_load_p VDD Q VSS sky130_fd_pr__res_high_po w=1.5 l=4.5 ; 0.58 V swing at tt
Xslave_load_n VDD QB VSS sky130_fd_pr__res_high_po w=1.5 l=4.5 ; 0.58 V swing at tt

* START STATE
* A weak bleed sets I high and Q low as the tails come up, because a latch pair that starts
* exactly balanced stays balanced in a transient. A stronger bleed offsets I and Q enough to
* make the comparators that read them resolve one side later than the other.
Xmaster_preset IB bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1.5 uA
Xslave_preset Q bias VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 1.5 uA

* CLOCK RECEIVER
* CK is CLKP passed while CLKN is low, and CKB the reverse, so each is high only between the
* crossings of the pins and both are low when the pins are equal (clock absent). The pins
* charge CK and CKB, so only the two small inverters draw supply current.
Xck_pass CK CLKN CLKP VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; sets the CK rise from the pin
Xck_down CK CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; sets the CK fall, and with it the pulse widths
Xck_inv_p clkp_b CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xck_inv_n clkp_b CLKP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xck_low CK clkp_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds CK low with both pins low
Xckb_pass CKB CLKP CLKN VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 ; sets the CKB rise from the pin
Xckb_down CKB CLKP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; sets the CKB fall, and with it the pulse widths
Xckb_inv_p clkn_b CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xckb_inv_n clkn_b CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xckb_low CKB clkn_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds CKB low with both pins low

* I SAMPLER, FEEDS THE LOM90 AND LOM270 SELECTS
* A comparator reads I and IB while CLKP is high. Its falling output raises one select and,
* through an inverter, lowers the other, so the selects change while CK is high and hold
* through the next CKB pulse. At ss_hot and 4 GHz the released select is still falling when
* CKB starts to rise, so its phase sees a short partial enable. That phase stays within a few
* mV of VSS, because the switch driver never follows the short dip of its NAND.
Xsample_i_tail sample_i_tail CLKP sample_i_enable VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; resolves 70 ps after the pin edge at ss_hot
Xsample_i_enable sample_i_enable EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; off with EN low
Xsample_i_in_a sample_i_xa I sample_i_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsample_i_in_b sample_i_xb IB sample_i_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsample_i_latch_na sample_i_a sample_i_b sample_i_xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsample_i_latch_nb sample_i_b sample_i_a sample_i_xb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsample_i_latch_pa sample_i_a sample_i_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsample_i_latch_pb sample_i_b sample_i_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsample_i_reset_a sample_i_a CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; precharged before the next pin edge at ss_hot, 4 GHz
Xsample_i_reset_b sample_i_b CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; precharged before the next pin edge at ss_hot, 4 GHz
Xsample_i_reset_xa sample_i_xa CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsample_i_reset_xb sample_i_xb CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsample_i_na_p sample_i_na sample_i_a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsample_i_na_n sample_i_na sample_i_a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsample_i_nb_p sample_i_nb sample_i_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsample_i_nb_n sample_i_nb sample_i_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlom90_gate_up lom90_gate sample_i_a VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; select at 79% of VDD as CKB starts to rise, ss_hot, 4 GHz
Xlom90_gate_down lom90_gate sample_i_nb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xlom270_gate_up lom270_gate sample_i_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; select at 79% of VDD as CKB starts to rise, ss_hot, 4 GHz
Xlom270_gate_down lom270_gate sample_i_na VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xsample_i_keep_enable sample_i_keep enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlom90_gate_keep_p lom90_gate lom270_gate sample_i_keep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeper, overridden by the select drivers
Xlom90_gate_keep_n lom90_gate lom270_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlom90_gate_off lom90_gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlom270_gate_keep_p lom270_gate lom90_gate sample_i_keep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeper, overridden by the select drivers
Xlom270_gate_keep_n lom270_gate lom90_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlom270_gate_off lom270_gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Q SAMPLER, FEEDS THE LOM0 AND LOM180 SELECTS
* As the I sampler, reading Q and QB while CLKN is high, for the next CK pulse.
Xsample_q_tail sample_q_tail CLKN sample_q_enable VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; resolves 70 ps after the pin edge at ss_hot
Xsample_q_enable sample_q_enable EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; off with EN low
Xsample_q_in_a sample_q_xa Q sample_q_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsample_q_in_b sample_q_xb QB sample_q_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsample_q_latch_na sample_q_a sample_q_b sample_q_xa VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsample_q_latch_nb sample_q_b sample_q_a sample_q_xb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsample_q_latch_pa sample_q_a sample_q_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsample_q_latch_pb sample_q_b sample_q_a VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsample_q_reset_a sample_q_a CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; precharged before the next pin edge at ss_hot, 4 GHz
Xsample_q_reset_b sample_q_b CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; precharged before the next pin edge at ss_hot, 4 GHz
Xsample_q_reset_xa sample_q_xa CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsample_q_reset_xb sample_q_xb CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsample_q_na_p sample_q_na sample_q_a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsample_q_na_n sample_q_na sample_q_a VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xsample_q_nb_p sample_q_nb sample_q_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsample_q_nb_n sample_q_nb sample_q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xlom180_gate_up lom180_gate sample_q_a VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; select at 79% of VDD as CK starts to rise, ss_hot, 4 GHz
Xlom180_gate_down lom180_gate sample_q_nb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xlom0_gate_up lom0_gate sample_q_b VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; select at 79% of VDD as CK starts to rise, ss_hot, 4 GHz
Xlom0_gate_down lom0_gate sample_q_na VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
Xsample_q_keep_enable sample_q_keep enb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlom180_gate_keep_p lom180_gate lom0_gate sample_q_keep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeper, overridden by the select drivers
Xlom180_gate_keep_n lom180_gate lom0_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlom180_gate_off lom180_gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlom0_gate_keep_p lom0_gate lom180_gate sample_q_keep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeper, overridden by the select drivers
Xlom0_gate_keep_n lom0_gate lom180_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xlom0_gate_off lom0_gate enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOM0 = CK AND LOM0 SELECT
Xlom0_clock_n lom0_nand CK lom0_stack VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; pulse start
Xlom0_select_n lom0_stack lom0_gate VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xlom0_clock_p lom0_nand CK VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; pulse end, 0.3 ps of width sigma at ss_cold
Xlom0_select_p lom0_nand lom0_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlom0_drive_p LOM0 lom0_nand VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; two 45 um switch gates, 0.2 V over VDD - 0.2 V at ss_cold, 4 GHz
Xlom0_drive_n LOM0 lom0_nand VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; two 45 um switch gates, gap kept at ff_hot

* LOM90 = CKB AND LOM90 SELECT
Xlom90_clock_n lom90_nand CKB lom90_stack VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; pulse start
Xlom90_select_n lom90_stack lom90_gate VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xlom90_clock_p lom90_nand CKB VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; pulse end, 0.3 ps of width sigma at ss_cold
Xlom90_select_p lom90_nand lom90_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlom90_drive_p LOM90 lom90_nand VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; two 45 um switch gates, 0.2 V over VDD - 0.2 V at ss_cold, 4 GHz
Xlom90_drive_n LOM90 lom90_nand VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; two 45 um switch gates, gap kept at ff_hot

* LOM180 = CK AND LOM180 SELECT
Xlom180_clock_n lom180_nand CK lom180_stack VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; pulse start
Xlom180_select_n lom180_stack lom180_gate VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xlom180_clock_p lom180_nand CK VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; pulse end, 0.3 ps of width sigma at ss_cold
Xlom180_select_p lom180_nand lom180_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlom180_drive_p LOM180 lom180_nand VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; two 45 um switch gates, 0.2 V over VDD - 0.2 V at ss_cold, 4 GHz
Xlom180_drive_n LOM180 lom180_nand VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; two 45 um switch gates, gap kept at ff_hot

* LOM270 = CKB AND LOM270 SELECT
Xlom270_clock_n lom270_nand CKB lom270_stack VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; pulse start
Xlom270_select_n lom270_stack lom270_gate VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
Xlom270_clock_p lom270_nand CKB VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; pulse end, 0.3 ps of width sigma at ss_cold
Xlom270_select_p lom270_nand lom270_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlom270_drive_p LOM270 lom270_nand VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 ; two 45 um switch gates, 0.2 V over VDD - 0.2 V at ss_cold, 4 GHz
Xlom270_drive_n LOM270 lom270_nand VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; two 45 um switch gates, gap kept at ff_hot

.ends lo_mid
