Recqmod RF gain with LO0 held
.include /HEADER
.include /NETLIST
.include $ROOT/spice/recqmod.spice
Vground vss 0 0
Cdecouple vdd 0 2n
Vsupply vsup 0 {vdd}
Iref vdd iref 10u
Rsupply vsup vdd 0.2
Vtest test_src 0 {1 * vdd}
Rtest test_src test 1k
Vstep step_src 0 {0 * vdd}
Rstep step_src step 1k
Vrstb rstb_src 0 {0 * vdd}
Rrstb rstb_src rstb 1k
Vloen loen_src 0 {1 * vdd}
Rloen loen_src loen 1k
Vclkp clkp_src 0 0
Vclkn clkn_src 0 {vdd}
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50
.param abb={0.1*sqrt(2)/2} fbb={1.4e9/256}
Bip sip_mid 0 V = v(vcmbb) +0 * sin(2 * pi * fbb * time)
Vacip sip sip_mid dc 0 ac 0.5
Rip sip bbip 3k
Bin sin_mid 0 V = v(vcmbb) -0 * sin(2 * pi * fbb * time)
Vacin sin sin_mid dc 0 ac 0.5 180
Rin sin bbin 3k
Bqp sqp_mid 0 V = v(vcmbb) -0 * cos(2 * pi * fbb * time)
Vacqp sqp sqp_mid dc 0 ac 0.5
Rqp sqp bbqp 3k
Bqn sqn_mid 0 V = v(vcmbb) +0 * cos(2 * pi * fbb * time)
Vacqn sqn sqn_mid dc 0 ac 0.5 180
Rqn sqn bbqn 3k
Rload rfout 0 50
Cmeter vdet 0 10p
Ratbp atbp vss 1meg
Ratbn atbn vss 1meg
Vband band_src 0 {0 * vdd}
Rband band_src band 1k
Rloadm rfoutm 0 50
Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen atbp atbn band rfoutm recqmod
.control
set num_threads=1
set wr_singlescale
altermod xdut.xdip:diodeint rs=900
altermod xdut.xdin:diodeint rs=900
altermod xdut.xdqp:diodeint rs=900
altermod xdut.xdqn:diodeint rs=900
altermod xdut.xbias.xdcm:diodeint rs=900
op
ac lin 1 705468750.0 705468750.0
let gain_rf = mag(v(rfout)) / mag(v(xdut.rfp) - v(xdut.rfn))
echo "gain_rf = $&gain_rf"
.endc
.end
