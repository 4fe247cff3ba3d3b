.subckt lo_divider CLKP CLKN STEP TEST RSTB I IB Q QB VDD VSS

* CONTROL INVERTERS
Xtest_inv_p test_bar TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; static control
Xtest_inv_n test_bar TEST VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; static control
Xstep_inv_p step_bar STEP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; test clock only
Xstep_inv_n step_bar STEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; test clock only

* CLOCK-ABSENT HOLD
* With both clock pins low (or both high) each latch can only pull up (or down), and the loop
* runs free as a ring. In normal mode a NOR of the pins sees both low and a NAND sees both high.
* Either raises hold, which pulls I and IB low at once, so that every LO phase is off, and holds
* the latches in reset through the select gates: clock low, clock_bar high, Q low. Complementary
* pins, running or stopped, keep both gates at rest through their parallel legs. Each pin drives
* the same gates, with the series stacks split in two and the pins in both orders, so CLKP and
* CLKN stay loaded alike.
Xlow_p_test low_t TEST VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; both pins low
Xlow_pa1 low_ma CLKP low_t VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; both pins low
Xlow_pa2 both_low CLKN low_ma VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; both pins low
Xlow_pb1 low_mb CLKN low_t VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; both pins low
Xlow_pb2 both_low CLKP low_mb VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; both pins low
Xlow_np both_low CLKP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock present
Xlow_nn both_low CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock present
Xlow_ntest both_low TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; test mode
Xhigh_n_test high_t test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; both pins high
Xhigh_na1 high_ma CLKP high_t VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; both pins high
Xhigh_na2 both_high_b CLKN high_ma VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; both pins high
Xhigh_nb1 high_mb CLKN high_t VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; both pins high
Xhigh_nb2 both_high_b CLKP high_mb VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; both pins high
Xhigh_pp both_high_b CLKP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock present
Xhigh_pn both_high_b CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clock present
Xhigh_ptest both_high_b test_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; test mode
Xlow_inv_p both_low_b both_low VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; hold edge
Xlow_inv_n both_low_b both_low VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; hold edge
* hold = not (both_low_b and both_high_b)
Xhold_pa hold both_low_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; hold edge
Xhold_pb hold both_high_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; hold edge
Xhold_na hold both_low_b hold_m VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; hold edge
Xhold_nb hold_m both_high_b VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; hold edge
Xhold_inv_p hold_b hold VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; static control
Xhold_inv_n hold_b hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; static control
* reset = not (RSTB and hold_b). It sets at once, and rstb_in, which stands for RSTB in the
* select gates, falls with it. rstb_in rises again only while CLKP is low (or in test mode),
* where the select gates already give clock low and clock_bar high as reset does, so the
* release cuts no clock pulse short. The release latch: set = not (reset or (CLKP and
* test_bar)), q_b = not (rstb_in or set), rstb_in = not (reset or q_b). CLKN drives a copy of
* the set gate, so the pins stay loaded alike.
Xreset_pa reset RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; static control
Xreset_pb reset hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; static control
Xreset_na reset RSTB reset_m VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; static control
Xreset_nb reset_m hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; static control
Xset_p_reset set_pm reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; release latch
Xset_p_clock set CLKP set_pm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; release latch
Xset_p_test set test_bar set_pm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; release latch
Xset_n_reset set reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; release latch
Xset_n_clock set CLKP set_nm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; release latch
Xset_n_test set_nm test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; release latch
Xsetdummy_p_reset setdummy_pm reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; load match
Xsetdummy_p_clock setdummy CLKN setdummy_pm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; load match
Xsetdummy_p_test setdummy test_bar setdummy_pm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; load match
Xsetdummy_n_reset setdummy reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load match
Xsetdummy_n_clock setdummy CLKN setdummy_nm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load match
Xsetdummy_n_test setdummy_nm test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load match
Xqb_p_rstb qb_pm rstb_in VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; release latch
Xqb_p_set q_b set qb_pm VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; release latch
Xqb_n_rstb q_b rstb_in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; release latch
Xqb_n_set q_b set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; release latch
Xrstb_in_p_reset rstb_pm reset VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives select stacks
Xrstb_in_p_qb rstb_in q_b rstb_pm VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives select stacks
Xrstb_in_n_reset rstb_in reset VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives select stacks
Xrstb_in_n_qb rstb_in q_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives select stacks
* reset_in = not rstb_in stands for reset in the select gates and the slave, so that every
* device that reset drove lets go at the same synchronous release.
Xreset_in_p reset_in rstb_in VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives select stacks
Xreset_in_n reset_in rstb_in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives select stacks

* TEST CLOCK GATING
Xstep_high_a_p step_high_mid step_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives select stack
Xstep_high_b_p step_p test_bar step_high_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives select stack
Xstep_high_a_n step_p step_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives select stack
Xstep_high_b_n step_p test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives select stack
Xstep_low_a_p step_low_mid STEP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives select stack
Xstep_low_b_p step_n test_bar step_low_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives select stack
Xstep_low_a_n step_n STEP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives select stack
Xstep_low_b_n step_n test_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; drives select stack

* CLOCK SELECT
* Both select gates have the same topology. Reset forces clock low and clock_bar high
* through legs that are tied off in the other gate, so the two clock paths stay matched.
Xselp_clock_n select_p CLKP selp_a1 VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; clock edge, matched
Xselp_mode_n selp_a1 test_bar selp_a2 VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; in clock stack
Xselp_reset_n selp_a2 rstb_in VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; in clock stack
Xselp_step_n select_p step_p selp_b1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; test clock edge
Xselp_step_reset_n selp_b1 rstb_in VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; test clock edge
Xselp_force_n select_p VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; reset force only
Xselp_clock_p select_p CLKP selp_p1 VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; clock edge, matched
Xselp_mode_p select_p test_bar selp_p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; test clock edge
Xselp_reset_p select_p rstb_in selp_p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; test clock edge
Xselp_step_p selp_p1 step_p selp_p2 VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; in clock stack
Xselp_step_reset_p selp_p1 rstb_in selp_p2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; test clock edge
Xselp_force_p selp_p2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; in clock stack

Xseln_clock_n select_n CLKN seln_a1 VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; clock edge, matched
Xseln_mode_n seln_a1 test_bar seln_a2 VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; in clock stack
Xseln_reset_n seln_a2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; in clock stack
Xseln_step_n select_n step_n seln_b1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; test clock edge
Xseln_step_reset_n seln_b1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; test clock edge
Xseln_force_n select_n reset_in VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; reset force only
Xseln_clock_p select_n CLKN seln_p1 VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; clock edge, matched
Xseln_mode_p select_n test_bar seln_p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; test clock edge
Xseln_reset_p select_n VDD seln_p1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; test clock edge
Xseln_step_p seln_p1 step_n seln_p2 VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; in clock stack
Xseln_step_reset_p seln_p1 VDD seln_p2 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; test clock edge
Xseln_force_p seln_p2 reset_in VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; in clock stack

* CLOCK DRIVERS
Xclock_p clock select_p VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; eight clocked gates, matched
Xclock_n clock select_p VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; eight clocked gates, matched
Xclock_bar_p clock_bar select_n VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; eight clocked gates, matched
Xclock_bar_n clock_bar select_n VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; eight clocked gates, matched

* MASTER LATCH, TRANSPARENT WHILE CLOCK IS LOW
* The clocked pmos are 3.5 times as wide as the nmos. With weaker pmos the nmos half
* drivers win the output blend, and at ss_cold IB falls up to 80 ps before I rises.
Xlatch_i_data_p latch_i_up latch_q VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_i_clock_p latch_i clock latch_i_up VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_i_clock_n latch_i clock_bar latch_i_down VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_i_data_n latch_i_down latch_q VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_i_cross_p latch_i latch_ib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak keeper
Xlatch_i_cross_n latch_i latch_ib VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak keeper
Xlatch_ib_data_p latch_ib_up latch_qb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_ib_clock_p latch_ib clock latch_ib_up VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_ib_clock_n latch_ib clock_bar latch_ib_down VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_ib_data_n latch_ib_down latch_qb VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_ib_cross_p latch_ib latch_i VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak keeper
Xlatch_ib_cross_n latch_ib latch_i VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak keeper

* SLAVE LATCH, TRANSPARENT WHILE CLOCK IS HIGH
Xlatch_q_data_p latch_q_up latch_ib VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_q_clock_p latch_q clock_bar latch_q_up VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_q_clock_n latch_q clock latch_q_down VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_q_data_n latch_q_down latch_ib VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_q_cross_p latch_q latch_qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak keeper
Xlatch_q_cross_n latch_q latch_qb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak keeper
Xlatch_qb_data_p latch_qb_up latch_i VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_qb_clock_p latch_qb clock_bar latch_qb_up VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edge timing, matched
Xlatch_qb_clock_n latch_qb clock latch_qb_down VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_qb_data_n latch_qb_down latch_i VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; edge timing, matched
Xlatch_qb_cross_p latch_qb latch_q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak keeper
Xlatch_qb_cross_n latch_qb latch_q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak keeper

* RESET
* Reset pulls Q low while the slave is held opaque, and the transparent master copies QB.
* Idle devices on the other three nodes keep the four loads equal.
Xreset_q_n latch_q reset_in VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; beats keeper
Xlatch_qb_idle_n latch_qb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; load match
Xlatch_i_idle_n latch_i VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; load match
Xlatch_ib_idle_n latch_ib VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; load match

* OUTPUT STAGES
* Each output is driven by two half inverters, one from the opposite latch node and one
* through an inverter from the same node. The output edge then sits midway between
* the two latch node edges, and most of the rise and fall mismatch of the latch cancels.
Xlatch_i_copy_p latch_i_copy latch_i VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; blend path, matched
Xlatch_i_copy_n latch_i_copy latch_i VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blend path, matched
Xlatch_ib_copy_p latch_ib_copy latch_ib VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; blend path, matched
Xlatch_ib_copy_n latch_ib_copy latch_ib VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blend path, matched
Xlatch_q_copy_p latch_q_copy latch_q VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; blend path, matched
Xlatch_q_copy_n latch_q_copy latch_q VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blend path, matched
Xlatch_qb_copy_p latch_qb_copy latch_qb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; blend path, matched
Xlatch_qb_copy_n latch_qb_copy latch_qb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; blend path, matched
Xout_i_cross_p I latch_ib out_i_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_i_cross_n I latch_ib VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
Xout_i_same_p I latch_i_copy out_i_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_i_same_n I latch_i_copy VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
Xout_ib_cross_p IB latch_i out_ib_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_ib_cross_n IB latch_i VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
Xout_ib_same_p IB latch_ib_copy out_ib_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_ib_same_n IB latch_ib_copy VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
Xout_q_cross_p Q latch_qb out_q_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_q_cross_n Q latch_qb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
Xout_q_same_p Q latch_q_copy out_q_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_q_same_n Q latch_q_copy VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
Xout_qb_cross_p QB latch_q out_qb_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_qb_cross_n QB latch_q VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
Xout_qb_same_p QB latch_qb_copy out_qb_up VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half driver, matched
Xout_qb_same_n QB latch_qb_copy VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half driver, matched
* Each output's pull-up runs through a series pmos and each output has a pull-down. Those of
* I and IB take hold; those of Q and QB are tied off, so the four outputs stay loaded alike.
Xout_i_hold_p out_i_up hold VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; LO off while held
Xout_i_hold_n I hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; LO off while held
Xout_ib_hold_p out_ib_up hold VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; LO off while held
Xout_ib_hold_n IB hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; LO off while held
Xout_q_hold_p out_q_up VSS VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; load match
Xout_q_hold_n Q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load match
Xout_qb_hold_p out_qb_up VSS VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; load match
Xout_qb_hold_n QB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; load match

* WIRE LOAD
Cclock clock VSS 6f
Cclock_bar clock_bar VSS 6f
Clatch_i latch_i VSS 3f
Clatch_ib latch_ib VSS 3f
Clatch_q latch_q VSS 3f
Clatch_qb latch_qb VSS 3f
.ends lo_divider
