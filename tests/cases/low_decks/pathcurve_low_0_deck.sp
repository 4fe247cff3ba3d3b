Recqmod path curves
.include /HEADER
.include /NETLIST
.include $ROOT/spice/recqmod.spice
Vground vss 0 0
Cdecouple vdd 0 2n
Vsupply vsup 0 {vdd}
Iref vdd iref 10u
Rsupply vsup vdd 0.2
Vtest test_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vstep step_src 0 0
Vrstb rstb_src 0 pwl(0 0 2n 0 2.1n {vdd})
Vloen loen_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rtest test_src test 1k
Rstep step_src step 1k
Rrstb rstb_src rstb 1k
Rloen loen_src loen 1k
Vclkp clkp_src 0 pulse(0 {vdd} 3e-09 40p 40p {0.5/1.4e9 - 40p} {1/1.4e9})
Vclkn clkn_src 0 pulse({vdd} 0 3e-09 40p 40p {0.5/1.4e9 - 40p} {1/1.4e9})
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
option noinit
option klu
option trtol=20
op
let lo0_v = v(xdut.lo0)
echo "lo0_v = $&lo0_v"
alter vacip ac = 0
alter vacin ac = 0
alter vacqp ac = 0
alter vacqn ac = 0
alter vacip dc = 0.03
alter vacin dc = -0.03
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_ip0.txt v(xdut.rfp) v(xdut.rfn)
alter vacip dc = -0.03
alter vacin dc = 0.03
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_ip1.txt v(xdut.rfp) v(xdut.rfn)
alter vacip dc = 0.06
alter vacin dc = -0.06
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_ip2.txt v(xdut.rfp) v(xdut.rfn)
alter vacip dc = -0.06
alter vacin dc = 0.06
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_ip3.txt v(xdut.rfp) v(xdut.rfn)
alter vacip dc = 0.09
alter vacin dc = -0.09
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_ip4.txt v(xdut.rfp) v(xdut.rfn)
alter vacip dc = -0.09
alter vacin dc = 0.09
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_ip5.txt v(xdut.rfp) v(xdut.rfn)
alter vacip dc = 0
alter vacin dc = 0
alter vacqp dc = 0.03
alter vacqn dc = -0.03
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_qp0.txt v(xdut.rfp) v(xdut.rfn)
alter vacqp dc = -0.03
alter vacqn dc = 0.03
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_qp1.txt v(xdut.rfp) v(xdut.rfn)
alter vacqp dc = 0.06
alter vacqn dc = -0.06
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_qp2.txt v(xdut.rfp) v(xdut.rfn)
alter vacqp dc = -0.06
alter vacqn dc = 0.06
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_qp3.txt v(xdut.rfp) v(xdut.rfn)
alter vacqp dc = 0.09
alter vacqn dc = -0.09
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_qp4.txt v(xdut.rfp) v(xdut.rfn)
alter vacqp dc = -0.09
alter vacqn dc = 0.09
tran 20p 1.7628571428571428e-08 0 20p
wrdata curve_qp5.txt v(xdut.rfp) v(xdut.rfn)
alter vacqp dc = 0
alter vacqn dc = 0
tran 20p 9.162857142857143e-08 0 20p
wrdata feed.txt v(xdut.rfp) v(xdut.rfn)
.endc
.end
