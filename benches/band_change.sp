Recqmod band change, whole circuit on transistors
.include spice/recqmod.spice

* The circuit starts in the low band with the tone on. At tmid BAND rises and the clock moves to
* 3.85 GHz at the same instant, and at tlow both go back. benches/band_change_post.py reads each
* band's recovery after its change and the other band's outputs while it is not selected.
.param fbb={1.4e9/256} flow=1.4e9 fmid={704*1.4e9/256} tclk=10n abb={0.1*sqrt(2)/2}
.param tmid=150n tlow=300n tstop=450n
.csparam tstop={tstop}

* SUPPLY AND REFERENCE
Vsupply vsup 0 pwl(0 0 5n {vdd})
Rsupply vsup vdd 0.2
Cdecouple vdd 0 2n
Vground vss 0 0
Iref vdd iref pwl(0 0 5n 10u)

* CLOCK
* Both clocks run throughout, and the pins take one or the other.
* Square waves with rounded edges, as in the mid chain, so that no corner sets a breakpoint.
Blow lowp 0 V = tanh(4 * sin(2 * pi * flow * (time - tclk)))
Bmid midp 0 V = tanh(4 * sin(2 * pi * fmid * (time - tclk)))
Vband band_src 0 pwl(0 0 {tmid} 0 {tmid + 100p} {vdd} {tlow} {vdd} {tlow + 100p} 0)
Bclkp clkp_src 0 V = vdd / 2 * (1 + u(time - tclk) * (v(lowp) + (v(band_src) > vdd / 2) * (v(midp) - v(lowp))))
Bclkn clkn_src 0 V = vdd / 2 * (1 - u(time - tclk) * (v(lowp) + (v(band_src) > vdd / 2) * (v(midp) - v(lowp))))
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50
Rband band_src band 1k

* CONTROLS IN NORMAL MODE
Rtest test vss 1k
Rstep step vss 1k
Rrstb rstb vdd 1k
Rloen loen vdd 1k

* BASEBAND, 3 KOHM EACH SIDE ON VCMBB
Bip sip 0 V = v(vcmbb) + abb * sin(2 * pi * fbb * time)
Bin sin 0 V = v(vcmbb) - abb * sin(2 * pi * fbb * time)
Bqp sqp 0 V = v(vcmbb) - abb * cos(2 * pi * fbb * time)
Bqn sqn 0 V = v(vcmbb) + abb * cos(2 * pi * fbb * time)
Rip sip bbip 3k
Rin sin bbin 3k
Rqp sqp bbqp 3k
Rqn sqn bbqn 3k

* LOADS
Rload rfout 0 50
Rloadm rfoutm 0 50
Rmeter vdet 0 10meg
Ratbp atbp vss 1meg
Ratbn atbn vss 1meg

Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen atbp atbn band rfoutm recqmod

.save v(rfout) v(rfoutm) v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)
+ v(xdut.lom0) v(xdut.lom90) v(xdut.lom180) v(xdut.lom270)

.control
set num_threads=1
set wr_singlescale
option noinit
altermod xdut.xdip:diodeint rs=900
altermod xdut.xdin:diodeint rs=900
altermod xdut.xdqp:diodeint rs=900
altermod xdut.xdqn:diodeint rs=900
altermod xdut.xbias.xdcm:diodeint rs=900
* The chain's step control
option klu
option trtol=20
tran 20p $&tstop 0 20p
wrdata outputs.txt v(rfout) v(rfoutm)
wrdata phases.txt v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270) v(xdut.lom0) v(xdut.lom90) v(xdut.lom180) v(xdut.lom270)
.endc
.end
