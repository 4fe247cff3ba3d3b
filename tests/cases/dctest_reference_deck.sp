* SUPPLY AND REFERENCE
Vsupply vsup 0 pwl(0 0 5n {vdd})
Rsupply vsup vdd 0.2
Cdecouple vdd 0 2n
Vground vss 0 0
Iref vdd iref pwl(0 0 5n 10u)

* LO CLOCK STOPPED
Vclkp clkp_src 0 0
Vclkn clkn_src 0 {vdd}
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50

* TESTER CLOCK, RESET AND START
Vclock tclk 0 pulse(0 1 1e-08 0.1n 0.1n 9.900000000000001e-09 2e-08)
Vreset trst 0 pwl(0 0 50n 0 50.1n 1)
Vstart tstart 0 pwl(0 0 2e-07 0 2.001e-07 1 2.4e-07 1 2.401e-07 0)

* SEQUENCER
.model tester_in adc_bridge in_low=0.5 in_high=0.5
.model pads_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["test_sequencer.vvp"]
Atester [tclk trst tstart] [dclk drst dstart] tester_in
Asequencer [dclk drst dstart] [dtest dstep drstb dloen dphase1 dphase0 dhold ddone] sequencer
Apads [dtest dstep drstb dloen dphase1 dphase0 dhold ddone] [test_pad step_pad rstb_pad loen_pad phase1 phase0 hold done] pads_out
Rtest test_pad test 1k
Rstep step_pad step 1k
Rrstb rstb_pad rstb 1k
Rloen loen_pad loen 1k

* DIFFERENTIAL DC, 3 KOHM EACH SIDE ON VCMBB
Bip sip 0 V = v(vcmbb) + 0.025
Bin sin 0 V = v(vcmbb) - 0.025
Bqp sqp 0 V = v(vcmbb) + 0.015
Bqn sqn 0 V = v(vcmbb) - 0.015
Rip sip bbip 3k
Rin sin bbin 3k
Rqp sqp bbqp 3k
Rqn sqn bbqn 3k

* LOADS
Rload rfout 0 50
Cmeter vdet 0 10p
Iatbp atbp vss 1e-05
Iatbn atbn vss 1e-05

Vband band_src 0 {0 * vdd}
Rband band_src band 1k
Rloadm rfoutm 0 50
Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen atbp atbn band rfoutm recqmod
.control
tran 1e-09 1.3e-06
wrdata dctest.txt v(atbp) v(atbn) v(hold) v(loen) v(phase1) v(phase0) v(test) v(step) v(rstb) v(done)
