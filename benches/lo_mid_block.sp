Recqmod mid-band LO generator block bench

.param fclk=3.85e9
.param clock_period={1/fclk}
.param edge=40p

* SUPPLY AND BIAS
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Ibias VDD IBIAS 20u

* CLOCK
* Every time is in clock periods, so the plan holds at any clock, and benches/lo_mid_post.py reads
* it from the same numbers: EN rises at 12, the settled window is 50 to 66, the clock stops with
* both pins low at 68.25 and restarts at 76.75, stops with both pins high at 84.25 and restarts at
* 92.75. run and idle switch in the middle of a clock half-period, so that every stop and start is a
* clean clock edge or none.
Vck ck 0 pulse(0 1 0 {edge} {edge} {clock_period/2 - edge} {clock_period})
Vrun run 0 pwl(0 1 {68.25*clock_period} 1 {68.25*clock_period + edge} 0
+ {76.75*clock_period} 0 {76.75*clock_period + edge} 1
+ {84.25*clock_period} 1 {84.25*clock_period + edge} 0
+ {92.75*clock_period} 0 {92.75*clock_period + edge} 1)
Vidle idle 0 pwl(0 0 {80*clock_period} 0 {80*clock_period + edge} 1)
Bclkp clkp_source 0 V = {vdd} * (v(run) * v(ck) + (1 - v(run)) * v(idle))
Bclkn clkn_source 0 V = {vdd} * (v(run) * (1 - v(ck)) + (1 - v(run)) * v(idle))
Rclkp clkp_source CLKP 50
Rclkn clkn_source CLKN 50
Vclock_rate clock_rate 0 {fclk/1e9}

* ENABLE
Venable enable_source 0 pwl(0 0 {12*clock_period} 0 {12*clock_period + 0.1n} {vdd})
Renable enable_source EN 1k

* DEVICE UNDER TEST
Xlo CLKP CLKN EN IBIAS LOM0 LOM90 LOM180 LOM270 VDD 0 lo_mid

* MIXER SWITCH LOAD, TWO 45 UM SWITCHES AND 20 FF OF WIRE ON EVERY PHASE
Vswitch switch_bias 0 0.35
Xload0a switch_bias LOM0 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Xload0b switch_bias LOM0 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Cwire0 LOM0 0 20f
Xload90a switch_bias LOM90 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Xload90b switch_bias LOM90 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Cwire90 LOM90 0 20f
Xload180a switch_bias LOM180 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Xload180b switch_bias LOM180 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Cwire180 LOM180 0 20f
Xload270a switch_bias LOM270 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Xload270b switch_bias LOM270 switch_bias 0 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=10 ad=6.525 as=7.83 pd=47.9 ps=57.48
Cwire270 LOM270 0 20f

* STEP CONTROL
* reference=1 runs a 1 ps cap for the side-by-side record against the 8 ps cap.
.param reference=0
.csparam reference={reference}
.csparam stop_time={96*clock_period}

.control
set num_threads=1
set wr_singlescale
option noinit
save v(EN) v(run) v(LOM0) v(LOM90) v(LOM180) v(LOM270) i(Vsupply) v(clock_rate)
+ @m.xload0a.msky130_fd_pr__nfet_01v8[vth]
if reference <> 0 and reference <> 1
  echo "Error: reference must be 0 or 1"
end
if reference = 1
  tran 1p $&stop_time 0 1p
else
  tran 8p $&stop_time 0 8p
end
wrdata lo_mid_block.txt v(clock_rate) v(EN) v(run) v(LOM0) v(LOM90) v(LOM180) v(LOM270)
+ i(Vsupply) @m.xload0a.msky130_fd_pr__nfet_01v8[vth]
.endc

.end
