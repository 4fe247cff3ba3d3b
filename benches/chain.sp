Recqmod chain transient, whole circuit on transistors
.include spice/recqmod.spice

* The baseband tone starts at ton, after the detector has settled with the baseband muted; the
* FFT window starts 150 ns after ton and holds one baseband period (benches/chain_post.py keeps
* the windows), and the run ends 3 ps after it. Neither can start earlier: at ss_cold VDET still
* drifts 2.8 mV over a muted reading from 170 to 210 ns, and the tone's start leaves image
* rejection at tt 0.3 dB short in a window that starts 140 ns after it.
.param fclk=1.4e9 fbb={1.4e9/256} tclk=10n ton=250n abb={0.1*sqrt(2)/2}
.param twin={ton + 150n} tend={twin + 1/fbb} tstop={tend + 3p}
* reference=1 runs the 5 ps step cap that the side-by-side records compare against.
.param reference=0
.csparam reference={reference}
.csparam twin={twin}
.csparam tend={tend}
.csparam tstop={tstop}
* duty is CLKP's high time over the clock period; mute=1 holds the baseband at VCMBB throughout;
* skew delays CLKN against CLKP's complement.
.param duty=0.5 mute=0 skew=0
.param bbscale={1-mute}

* SUPPLY AND REFERENCE
Vsupply vsup 0 pwl(0 0 5n {vdd})
Rsupply vsup vdd 0.2
Cdecouple vdd 0 2n
Vground vss 0 0
* IREF comes from an off-chip reference that powers up with the supply
Iref vdd iref pwl(0 0 5n 10u)

* CLOCK
Vclkp clkp_src 0 pulse(0 {vdd} {tclk} 40p 40p {duty/fclk - 40p} {1/fclk})
Vclkn clkn_src 0 pulse({vdd} 0 {tclk + skew} 40p 40p {duty/fclk - 40p} {1/fclk})
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50

* TEST CONTROLS IN NORMAL MODE
Rtest test vss 1k
Rstep step vss 1k
Rrstb rstb vdd 1k
Rloen loen vdd 1k
Rband band vss 1k

* BASEBAND, 3 KOHM EACH SIDE ON VCMBB
* Q lags I by 90 deg, so the wanted tone is the upper sideband.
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
* A DC meter of 10 Mohm reads VDET. The pad's capacitance would only lengthen the wait for a
* settled reading, not change it, so it is left out; chain_post.py shows each reading settled.
Rmeter vdet 0 10meg
Ratbp atbp vss 1meg
Ratbn atbn vss 1meg

Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen atbp atbn band rfoutm recqmod

* SWITCH TURN-ON PROBE
* A device of the switch's size with source and drain at the follower outputs' common mode and
* its body on VSS, as the switches sit; its Vth over that level is where a switch turns on.
Bprobe probe_s 0 V = (v(xdut.oip) + v(xdut.oin) + v(xdut.oqp) + v(xdut.oqn)) / 4
Vprobe_g probe_g 0 0
Xprobe probe_s probe_g probe_s vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

.save v(vsup) v(rfout) v(vdet) v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270) i(vsupply)
+ v(xdut.nbias) v(xdut.vgm) v(xdut.vcas)
+ v(xdut.fip) v(xdut.fin) v(xdut.fqp) v(xdut.fqn) v(xdut.oip) v(xdut.oin) v(xdut.oqp) v(xdut.oqn)
+ v(xdut.rfp) v(xdut.rfn) v(probe_s) @m.xprobe.msky130_fd_pr__nfet_01v8[vth]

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
* STEP CONTROL
* The step control sets the cost. A 20 ps cap with trtol = 20 and KLU keeps every figure within
* the side-by-side record's tolerances of the 5 ps cap at tt and ss_hot. Image rejection comes
* closest, 0.97 dB low at tt, and a 15 ps cap reads it lower still, so a change of step control
* needs its own side-by-side run.
if reference
  tran 5p 582.86n 0 5p
  meas tran isupply avg i(vsupply) from=400n to=582.857n
  meas tran vsupply avg v(vsup) from=400n to=582.857n
else
  option klu
  option trtol=20
  tran 20p $&tstop 0 20p
  meas tran isupply avg i(vsupply) from=$&twin to=$&tend
  meas tran vsupply avg v(vsup) from=$&twin to=$&tend
end
let power_mw = -isupply * vsupply * 1000
echo "power_mw = $&power_mw"
wrdata rfout.txt v(rfout)
wrdata lo.txt v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270)
wrdata bias.txt v(xdut.nbias) v(xdut.vgm) v(xdut.vcas)
wrdata vdet.txt v(vdet)
wrdata path.txt v(xdut.fip) v(xdut.fin) v(xdut.fqp) v(xdut.fqn) v(xdut.oip) v(xdut.oin) v(xdut.oqp) v(xdut.oqn) v(xdut.rfp) v(xdut.rfn)
wrdata probe.txt v(probe_s) @m.xprobe.msky130_fd_pr__nfet_01v8[vth]
.endc
.end
