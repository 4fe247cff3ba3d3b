Recqmod LO generator with its clock absent, starting and stopped

* Two copies of the divider and gates, each on the switch load of lo_block. Copy A powers up with
* both clock pins low, copy B with both high. Each clock then starts, stops as at power-up,
* starts again, stops with CLKP high, starts, stops with CLKN high, starts, and stops once more
* as at power-up. run_a and run_b switch between the running clock and the idle levels in the
* middle of a clock half-period, so that every stop and start is a clean clock edge or none. Every
* stop into both low or both high comes on CLKP's edge. The pins follow the supply ramp.

* SUPPLY
Vsupply supply 0 pwl(0 0 5n {vdd})
Rsupply supply VDD 0.5

* CLOCK
.param clock_period = 714.2857p
.param edge = 40p
* ck is 1 while CLKP is high in a running clock: high plateau about (k + 0.25) periods, low
* plateau about (k + 0.75) periods.
Vck ck 0 pulse(0 1 0 {edge} {edge} {clock_period/2 - edge} {clock_period})
.param tq = {clock_period/4}
.param t3q = {3*clock_period/4}
* Copy A: start at 11.75 periods from both low, stop at 25.25 to both low, start at 36.75, stop at
* 46.25 with CLKP high, start at 53.25, stop at 60.75 with CLKN high, start at 67.75, stop at
* 75.25 to both low.
Vrun_a run_a 0 pwl(0 0 {11*clock_period + t3q} 0 {11*clock_period + t3q + edge} 1
+ {25*clock_period + tq} 1 {25*clock_period + tq + edge} 0
+ {36*clock_period + t3q} 0 {36*clock_period + t3q + edge} 1
+ {46*clock_period + tq} 1 {46*clock_period + tq + edge} 0
+ {53*clock_period + tq} 0 {53*clock_period + tq + edge} 1
+ {60*clock_period + t3q} 1 {60*clock_period + t3q + edge} 0
+ {67*clock_period + t3q} 0 {67*clock_period + t3q + edge} 1
+ {75*clock_period + tq} 1 {75*clock_period + tq + edge} 0)
* Idle levels of CLKP and CLKN for copy A, changed only while its clock runs
Vidle_ap idle_ap 0 pwl(0 0 {40*clock_period} 0 {40*clock_period + edge} 1 {55*clock_period} 1
+ {55*clock_period + edge} 0)
Vidle_an idle_an 0 pwl(0 0 {57*clock_period} 0 {57*clock_period + edge} 1 {70*clock_period} 1
+ {70*clock_period + edge} 0)
* Copy B: the same with both high in place of both low.
Vrun_b run_b 0 pwl(0 0 {11*clock_period + tq} 0 {11*clock_period + tq + edge} 1
+ {25*clock_period + t3q} 1 {25*clock_period + t3q + edge} 0
+ {36*clock_period + tq} 0 {36*clock_period + tq + edge} 1
+ {46*clock_period + tq} 1 {46*clock_period + tq + edge} 0
+ {53*clock_period + tq} 0 {53*clock_period + tq + edge} 1
+ {60*clock_period + t3q} 1 {60*clock_period + t3q + edge} 0
+ {67*clock_period + t3q} 0 {67*clock_period + t3q + edge} 1
+ {75*clock_period + t3q} 1 {75*clock_period + t3q + edge} 0)
Vidle_bp idle_bp 0 pwl(0 1 {57*clock_period} 1 {57*clock_period + edge} 0 {70*clock_period} 0
+ {70*clock_period + edge} 1)
Vidle_bn idle_bn 0 pwl(0 1 {40*clock_period} 1 {40*clock_period + edge} 0 {55*clock_period} 0
+ {55*clock_period + edge} 1)
Bclkp_a clkp_a_source 0 V = v(supply) * (v(run_a) * v(ck) + (1 - v(run_a)) * v(idle_ap))
Bclkn_a clkn_a_source 0 V = v(supply) * (v(run_a) * (1 - v(ck)) + (1 - v(run_a)) * v(idle_an))
Bclkp_b clkp_b_source 0 V = v(supply) * (v(run_b) * v(ck) + (1 - v(run_b)) * v(idle_bp))
Bclkn_b clkn_b_source 0 V = v(supply) * (v(run_b) * (1 - v(ck)) + (1 - v(run_b)) * v(idle_bn))
Rclkp_a clkp_a_source CLKP_A 50
Rclkn_a clkn_a_source CLKN_A 50
Rclkp_b clkp_b_source CLKP_B 50
Rclkn_b clkn_b_source CLKN_B 50

* CONTROLS, NORMAL MODE
Rtest TEST 0 1k
Rstep STEP 0 1k
Vreset reset_source 0 pwl(0 0 5n {vdd})
Rreset reset_source RSTB 1k
Renable reset_source LOEN 1k

* DEVICES UNDER TEST
Xdivider_a CLKP_A CLKN_A STEP TEST RSTB I_A IB_A Q_A QB_A VDD 0 lo_divider
Xgate_a I_A IB_A Q_A QB_A LOEN LO0_A LO90_A LO180_A LO270_A VDD 0 lo_gate
Xdivider_b CLKP_B CLKN_B STEP TEST RSTB I_B IB_B Q_B QB_B VDD 0 lo_divider
Xgate_b I_B IB_B Q_B QB_B LOEN LO0_B LO90_B LO180_B LO270_B VDD 0 lo_gate

* MID-BAND LO ON THE SAME PINS, HELD OFF AS IN THE LOW BAND
Imid_a VDD mid_bias_a 20u
Xmid_a CLKP_A CLKN_A 0 mid_bias_a LOM0_A LOM90_A LOM180_A LOM270_A VDD 0 lo_mid
Imid_b VDD mid_bias_b 20u
Xmid_b CLKP_B CLKN_B 0 mid_bias_b LOM0_B LOM90_B LOM180_B LOM270_B VDD 0 lo_mid

* MIXER SWITCH LOAD, TWO SWITCHES AND 20 FF OF WIRE ON EVERY PHASE
* The switches' source and drain sit at 0.35 V, the follower output level of the design.
Vswitch switch_bias 0 0.35
Xload0a_a switch_bias LO0_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload0b_a switch_bias LO0_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire0_a LO0_A 0 20f
Xload90a_a switch_bias LO90_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload90b_a switch_bias LO90_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire90_a LO90_A 0 20f
Xload180a_a switch_bias LO180_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload180b_a switch_bias LO180_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire180_a LO180_A 0 20f
Xload270a_a switch_bias LO270_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload270b_a switch_bias LO270_A switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire270_a LO270_A 0 20f
Xload0a_b switch_bias LO0_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload0b_b switch_bias LO0_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire0_b LO0_B 0 20f
Xload90a_b switch_bias LO90_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload90b_b switch_bias LO90_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire90_b LO90_B 0 20f
Xload180a_b switch_bias LO180_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload180b_b switch_bias LO180_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire180_b LO180_B 0 20f
Xload270a_b switch_bias LO270_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload270b_b switch_bias LO270_B switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire270_b LO270_B 0 20f

* STEP CONTROL
* reference=1 runs the 2 ps cap of the side-by-side record. The 20 ps cap moves the start figure
* by at most 0.007 clock periods and the stop settling by at most 3 ps (tt, ss_cold, ff_hot).
.param reference=0
.csparam reference={reference}

.control
set num_threads=1
set wr_singlescale
option noinit
save v(VDD) v(run_a) v(run_b) v(CLKP_A) v(CLKN_A) v(CLKP_B) v(CLKN_B)
+ v(LO0_A) v(LO90_A) v(LO180_A) v(LO270_A) v(LO0_B) v(LO90_B) v(LO180_B) v(LO270_B)
+ @m.xload0a_a.msky130_fd_pr__nfet_01v8[vth]
if reference <> 0 and reference <> 1
  echo "Error: reference must be 0 or 1"
end
if reference = 1
tran 2p 60n 0 2p
else
tran 20p 60n 0 20p
end

* TURN-ON LEVEL
* A switch turns on where its gate passes its source level plus its Vth. The load switches sit as
* the mixer's do, so the level is read from one of them once the supply is up.
let vth_switch = -1
meas tran vth_switch avg @m.xload0a_a.msky130_fd_pr__nfet_01v8[vth] from=10n to=60n
let turn_on_v = 0.35 + vth_switch
echo "turn_on_v = $&turn_on_v"
wrdata lo_clock.txt v(run_a) v(run_b) v(CLKP_A) v(CLKN_A) v(CLKP_B) v(CLKN_B)
+ v(LO0_A) v(LO90_A) v(LO180_A) v(LO270_A) v(LO0_B) v(LO90_B) v(LO180_B) v(LO270_B)
+ @m.xload0a_a.msky130_fd_pr__nfet_01v8[vth]
.endc

.end
