Recqmod mid-band LO generator mismatch bench

.param fclk=3.85e9
.param clock_period={1/fclk}
.param edge=40p

* SUPPLY AND BIAS
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Ibias VDD IBIAS 20u

* CLOCK
Vclkp clkp_source 0 pulse(0 {vdd} 0 {edge} {edge} {clock_period/2 - edge} {clock_period})
Vclkn clkn_source 0 pulse({vdd} 0 0 {edge} {edge} {clock_period/2 - edge} {clock_period})
Rclkp clkp_source CLKP 50
Rclkn clkn_source CLKN 50

* ENABLE
Venable enable_source 0 pwl(0 0 0.2n 0 0.3n {vdd})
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

* WINDOW
* The window starts at 40 clock periods, after the slowest start-up seen on lo_mid_block, and the
* run ends five LO periods later, so that three pulses of every phase follow the reference edge.
.csparam window={40*clock_period}
.csparam stop_time={50*clock_period}
.csparam lo_period={2*clock_period}

.control
set num_threads=1
option noinit
save v(LOM0) v(LOM90) v(LOM180) v(LOM270) @m.xload0a.msky130_fd_pr__nfet_01v8[vth]
tran 5p $&stop_time 0 5p

let failed = 0
let switch_vth = -1
meas tran switch_vth avg @m.xload0a.msky130_fd_pr__nfet_01v8[vth] from=$&window to=$&stop_time
if switch_vth < 0
  let failed = failed + 1
end
let turn_on = 0.35 + switch_vth

* WIDTH AND CENTRE OF EACH PHASE, MEAN OF THREE PULSES
* A centre is taken against the first LOM0 rise in the window and folded into one LO period.
* Each figure is signed, so that a set of samples gives its sigma.
let reference_edge = -1
meas tran reference_edge when v(LOM0)=$&turn_on rise=1 td=$&window
if reference_edge < 0
  let failed = failed + 1
end
foreach phase LOM0 LOM90 LOM180 LOM270
  let width_sum = 0
  let centre_sum = 0
  foreach pulse 1 2 3
    let rise_time = -1
    let fall_time = -1
    meas tran rise_time when v($phase)=$&turn_on rise=$pulse td=$&reference_edge
    meas tran fall_time when v($phase)=$&turn_on fall=1 td=$&rise_time
    if rise_time < 0
      let failed = failed + 1
    end
    if fall_time < rise_time
      let failed = failed + 1
    end
    let width_sum = width_sum + fall_time - rise_time
    let offset = (rise_time + fall_time)/2 - reference_edge
    let centre_sum = centre_sum + offset - lo_period*floor(offset/lo_period)
  end
  let width_{$phase} = 1e12*width_sum/3
  let centre_{$phase} = 1e12*centre_sum/3
end

* SKEW
* Each Q centre is taken against the I centre a quarter period before it.
let quarter = 1e12*lo_period/4
let skew_first = centre_LOM90 - centre_LOM0 - quarter
let skew_second = centre_LOM270 - centre_LOM180 - quarter
let skew_ps = (skew_first + skew_second)/2
let width_mismatch_i_ps = width_LOM0 - width_LOM180
let width_mismatch_q_ps = width_LOM90 - width_LOM270

* FIGURES
if failed > 0
  echo "Error: $&failed measures failed"
else
  echo "turn_on_v = $&turn_on"
  echo "skew_ps = $&skew_ps"
  echo "width_mismatch_i_ps = $&width_mismatch_i_ps"
  echo "width_mismatch_q_ps = $&width_mismatch_q_ps"
  foreach phase LOM0 LOM90 LOM180 LOM270
    let value = width_{$phase}
    echo "{$phase}_width_on_ps = $&value"
  end
end
.endc

.end
