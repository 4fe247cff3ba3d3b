Recqmod mid-band chain transient, whole circuit on transistors
.include spice/recqmod.spice

* The mid band keeps the low band's start-up and muted detector reading, and its FFT window starts
* 100 ns after the tone (benches/chain_post.py --band mid keeps the windows). The clock is 704
* times the tone, so the window holds 352 LO periods; clock_ratio moves f_LO across the band.
.param clock_ratio=704 fbb={1.4e9/256} fclk={clock_ratio*fbb} tclk=10n ton=250n abb={0.1*sqrt(2)/2}
.param twin={ton + 100n} tend={twin + 1/fbb} tstop={tend + 3p}
* reference=1 runs a 5 ps step cap at the default truncation tolerance for the side-by-side record.
.param reference=0
.csparam reference={reference}
.csparam twin={twin}
.csparam tend={tend}
.csparam tstop={tstop}
.param mute=0 skew=0
.param bbscale={1-mute}

* SUPPLY AND REFERENCE
Vsupply vsup 0 pwl(0 0 5n {vdd})
Rsupply vsup vdd 0.2
Cdecouple vdd 0 2n
Vground vss 0 0
Iref vdd iref pwl(0 0 5n 10u)

* CLOCK
* A square wave with rounded edges (about 23 ps from 10 to 90%). A pulse source's corners are
* breakpoints, where ngspice restarts from a tiny step, and at 3.85 GHz they tripled the run's
* timepoints. skew delays CLKN against CLKP's complement.
Bclkp clkp_src 0 V = vdd / 2 * (1 + u(time - tclk) * tanh(4 * sin(2 * pi * fclk * (time - tclk))))
Bclkn clkn_src 0 V = vdd / 2 * (1 - u(time - tclk - skew) * tanh(4 * sin(2 * pi * fclk * (time - tclk - skew))))
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50

* CONTROLS, MID BAND SELECTED
Rtest test vss 1k
Rstep step vss 1k
Rrstb rstb vdd 1k
Rloen loen vdd 1k
Rband band vdd 1k

* BASEBAND, 3 KOHM EACH SIDE ON VCMBB
Bip sip 0 V = v(vcmbb) + abb * bbscale * u(time - ton) * sin(2 * pi * fbb * (time - ton))
Bin sin 0 V = v(vcmbb) - abb * bbscale * u(time - ton) * sin(2 * pi * fbb * (time - ton))
Bqp sqp 0 V = v(vcmbb) - abb * bbscale * u(time - ton) * cos(2 * pi * fbb * (time - ton))
Bqn sqn 0 V = v(vcmbb) + abb * bbscale * u(time - ton) * cos(2 * pi * fbb * (time - ton))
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

* SWITCH TURN-ON PROBE
* A device of the mid switch's size at the follower outputs' common mode, body on VSS.
Bprobe probe_s 0 V = (v(xdut.oip) + v(xdut.oin) + v(xdut.oqp) + v(xdut.oqn)) / 4
Vprobe_g probe_g 0 0
Xprobe probe_s probe_g probe_s vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=9 ad=6.525 as=7.975 pd=50.22 ps=61.38

.save v(vsup) v(rfoutm) v(vdet) v(xdut.lom0) v(xdut.lom90) v(xdut.lom180) v(xdut.lom270) i(vsupply)
+ v(xdut.nbias) v(xdut.vgmm) v(xdut.vcasm) v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270) v(rfout)
+ v(xdut.fip) v(xdut.fin) v(xdut.fqp) v(xdut.fqn) v(xdut.oip) v(xdut.oin) v(xdut.oqp) v(xdut.oqn)
+ v(xdut.rfmp) v(xdut.rfmn) v(probe_s) @m.xprobe.msky130_fd_pr__nfet_01v8[vth]

.control
set num_threads=1
set wr_singlescale
option noinit
altermod xdut.xdip:diodeint rs=900
altermod xdut.xdin:diodeint rs=900
altermod xdut.xdqp:diodeint rs=900
altermod xdut.xdqn:diodeint rs=900
altermod xdut.xbias.xdcm:diodeint rs=900
* STEP CONTROL
* A 20 ps cap on KLU at the default truncation tolerance keeps every figure within the side-by-side
* record's tolerances of the 5 ps cap at tt (image rejection 60.48 against 60.62 dBc, LO gap 8.37
* against 9.07 deg). The low band's trtol = 20 skews the mid LO's pulses by about 1 deg here and
* reads image rejection near 39 dBc, so the mid chain keeps trtol at 7.
if reference
  tran 5p $&tstop 0 5p
else
  option klu
  tran 20p $&tstop 0 20p
end
meas tran isupply avg i(vsupply) from=$&twin to=$&tend
meas tran vsupply avg v(vsup) from=$&twin to=$&tend
let power_mw = -isupply * vsupply * 1000
echo "power_mw = $&power_mw"
meas tran low_lo_max max v(xdut.lo0) from=$&twin to=$&tend
meas tran low_rfout_max max v(rfout) from=$&twin to=$&tend
let low_rfout_max_mv = 1000 * low_rfout_max
echo "low_lo_max_v = $&low_lo_max"
echo "low_rfout_max_mv = $&low_rfout_max_mv"
wrdata rfout.txt v(rfoutm)
wrdata lo.txt v(xdut.lom0) v(xdut.lom90) v(xdut.lom180) v(xdut.lom270)
wrdata bias.txt v(xdut.nbias) v(xdut.vgmm) v(xdut.vcasm)
wrdata vdet.txt v(vdet)
wrdata path.txt v(xdut.fip) v(xdut.fin) v(xdut.fqp) v(xdut.fqn) v(xdut.oip) v(xdut.oin) v(xdut.oqp) v(xdut.oqn) v(xdut.rfmp) v(xdut.rfmn)
wrdata probe.txt v(probe_s) @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
