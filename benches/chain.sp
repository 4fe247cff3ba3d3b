Recqmod chain transient, whole circuit on transistors
.include spice/recqmod.spice

.param fclk=1.4e9 fbb={1.4e9/256} tclk=10n ton=100n abb={0.1*sqrt(2)/2}

* SUPPLY AND REFERENCE
Vsupply vsup 0 pwl(0 0 5n {vdd})
Rsupply vsup vdd 0.2
Cdecouple vdd 0 2n
Vground vss 0 0
* IREF comes from an off-chip reference that powers up with the supply
Iref vdd iref pwl(0 0 5n 10u)

* CLOCK
Vclkp clkp_src 0 pulse(0 {vdd} {tclk} 40p 40p {0.5/fclk - 40p} {1/fclk})
Vclkn clkn_src 0 pulse({vdd} 0 {tclk} 40p 40p {0.5/fclk - 40p} {1/fclk})
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50

* TEST CONTROLS IN NORMAL MODE
Rtest test vss 1k
Rstep step vss 1k
Rrstb rstb vdd 1k
Rloen loen vdd 1k

* BASEBAND, 3 KOHM EACH SIDE ON VCMBB
* Q lags I by 90 deg, so the wanted tone is the upper sideband.
Bip sip 0 V = v(vcmbb) + abb * u(time - ton) * sin(2 * pi * fbb * (time - ton))
Bin sin 0 V = v(vcmbb) - abb * u(time - ton) * sin(2 * pi * fbb * (time - ton))
Bqp sqp 0 V = v(vcmbb) - abb * u(time - ton) * cos(2 * pi * fbb * (time - ton))
Bqn sqn 0 V = v(vcmbb) + abb * u(time - ton) * cos(2 * pi * fbb * (time - ton))
Rip sip bbip 3k
Rin sin bbin 3k
Rqp sqp bbqp 3k
Rqn sqn bbqn 3k

* LOADS
Rload rfout 0 50
Cmeter vdet 0 10p
Ratbp atbp vss 1meg
Ratbn atbn vss 1meg

Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen atbp atbn recqmod

.save v(vsup) v(rfout) v(vdet) v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270) i(vsupply)
+ v(xdut.nbias) v(xdut.vgm) v(xdut.vcas)

.control
set num_threads=1
set wr_singlescale
option noinit
* The kit's pw2dn card leaves almost no series resistance at the um scale, and
* the transient stalls at LO edges. Give the wells the 900 ohm um2 the card means.
altermod xdut.xdip:diodeint rs=900
altermod xdut.xdin:diodeint rs=900
altermod xdut.xdqp:diodeint rs=900
altermod xdut.xdqn:diodeint rs=900
altermod xdut.xbias.xdcm:diodeint rs=900
tran 5p 482.86n 0 5p
meas tran isupply avg i(vsupply) from=300n to=482.857n
meas tran vsupply avg v(vsup) from=300n to=482.857n
meas tran det_muted avg v(vdet) from=80n to=100n
meas tran det_full avg v(vdet) from=300n to=482.857n
let power_mw = -isupply * vsupply * 1000
let det_step_mv = (det_full - det_muted) * 1000
echo "power_mw = $&power_mw"
echo "det_step_mv = $&det_step_mv"
echo "det_muted_v = $&det_muted"
wrdata rfout.txt v(rfout)
wrdata lo.txt v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)
wrdata bias.txt v(xdut.nbias) v(xdut.vgm) v(xdut.vcas)
.endc
.end
