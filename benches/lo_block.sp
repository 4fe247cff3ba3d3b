Recqmod LO generator block bench

* SUPPLY
Vsupply supply 0 pwl(0 0 5n {vdd})
Rsupply supply VDD 0.5

* CLOCK, 1.4 GHZ FROM 6 NS
* CLKN sits at the supply level until the clock starts, through a series level source.
.param clock_period = 714.2857p
.param clock_start = 6n
Vclkp clkp_source 0 pulse(0 {vdd} {clock_start} 40p 40p {clock_period/2-40p} {clock_period})
Rclkp clkp_source CLKP 50
Vclkn_level clkn_level 0 pwl(0 0 5n {vdd})
Vclkn clkn_level clkn_source pulse(0 {vdd} {clock_start} 40p 40p {clock_period/2-40p} {clock_period})
Rclkn clkn_source CLKN 50

* CONTROLS
* Normal mode to 26 ns, then test mode with a reset released while STEP is low and four
* STEP edges, then normal mode again with LOEN low from 39 ns.
Vtest test_source 0 pwl(0 0 26n 0 26.2n {vdd} 39n {vdd} 39.2n 0)
Rtest test_source TEST 1k
Vreset reset_source 0 pwl(0 0 5n {vdd} 27n {vdd} 27.2n 0 29n 0 29.2n {vdd})
Rreset reset_source RSTB 1k
Vstep step_source 0 pwl(0 0 31n 0 31.2n {vdd} 33n {vdd} 33.2n 0 35n 0 35.2n {vdd} 37n {vdd} 37.2n 0)
Rstep step_source STEP 1k
Venable enable_source 0 pwl(0 0 5n {vdd} 39n {vdd} 39.2n 0)
Renable enable_source LOEN 1k

* DEVICE UNDER TEST
Xdivider CLKP CLKN STEP TEST RSTB I IB Q QB VDD 0 lo_divider
Xgate I IB Q QB LOEN LO0 LO90 LO180 LO270 VDD 0 lo_gate

* MID-BAND LO ON THE SAME PINS, HELD OFF AS IN THE LOW BAND
Imid VDD mid_bias 20u
Xmid CLKP CLKN 0 mid_bias LOM0 LOM90 LOM180 LOM270 VDD 0 lo_mid

* MIXER SWITCH LOAD, TWO SWITCHES AND 20 FF OF WIRE ON EVERY PHASE
Vswitch switch_bias 0 0.35
Xload0a switch_bias LO0 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload0b switch_bias LO0 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire0 LO0 0 20f
Xload90a switch_bias LO90 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload90b switch_bias LO90 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire90 LO90 0 20f
Xload180a switch_bias LO180 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload180b switch_bias LO180 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire180 LO180 0 20f
Xload270a switch_bias LO270 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Xload270b switch_bias LO270 switch_bias 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
Cwire270 LO270 0 20f

* STEP CONTROL
* reference=1 runs the 2 ps cap of the side-by-side record. The 5 ps cap moves the gap at the
* turn-on level by at most 0.06 deg over the locked and crossed corners, while a 10 ps cap moved it
* by 1.40 deg at ff_cold_hv and a 20 ps cap moved the width mismatch from 0.001% to 0.12% at tt.
.param reference=0
.csparam reference={reference}

.control
set num_threads=1
save v(VDD) v(I) v(Q) v(LO0) v(LO90) v(LO180) v(LO270) i(Vsupply) v(switch_bias)
+ @m.xload0a.msky130_fd_pr__nfet_01v8[vth]
if reference <> 0 and reference <> 1
  echo "Error: reference must be 0 or 1"
end
if reference = 1
tran 1p 41n 0 2p
else
tran 5p 41n 0 5p
end

let failed = 0
let period = 2/1.4e9
let degree = 360/period
let settled = 20e-9
let clock_edge = 6.02e-9

* SUPPLY
let supply_level = -1
meas tran supply_level find v(VDD) at=20n
if supply_level < 0
  let failed = failed + 1
end
let supply_current = 1
meas tran supply_current avg i(Vsupply) from=20n to=25.714286n
if supply_current > 0
  let failed = failed + 1
end
let idd_ma = -1000*supply_current
let mid = supply_level/2
* A switch turns on where its gate passes its source level plus its Vth. The load switches sit
* at 0.35 V with their body on ground, as the mixer's do, so the level is this corner's.
let switch_vth = -1
let switch_source = -1
meas tran switch_vth avg @m.xload0a.msky130_fd_pr__nfet_01v8[vth] from=20n to=25.714286n
meas tran switch_source avg v(switch_bias) from=20n to=25.714286n
if switch_vth < 0
  let failed = failed + 1
end
let turn_on = switch_source + switch_vth
let low = 0.1*supply_level
let high = 0.9*supply_level

* PULSE WIDTHS, MEAN OF THREE PULSES
foreach level mid turn_on
  foreach phase LO0 LO90 LO180 LO270
    let threshold = $level
    let sum = 0
    foreach pulse 1 2 3
      let rise_time = -1
      let fall_time = -1
      meas tran rise_time when v($phase)=$&threshold rise=$pulse td=$&settled
      meas tran fall_time when v($phase)=$&threshold fall=1 td=$&rise_time
      if rise_time < 0
        let failed = failed + 1
      end
      if fall_time < rise_time
        let failed = failed + 1
      end
      let sum = sum + fall_time - rise_time
    end
    let width_{$phase}_{$level} = degree*sum/3
  end
end

* GAP AT THE TURN-ON LEVEL
* Each gap runs from the end of one phase to the start of the next. A negative gap is an overlap.
let gap_min = 360
set previous = LO270
foreach phase LO0 LO90 LO180 LO270
  let end_time = -1
  let start_time = -1
  meas tran end_time when v($previous)=$&turn_on fall=1 td=$&settled
  meas tran start_time when v($phase)=$&turn_on rise=1 td=$&end_time
  if start_time < 0
    let failed = failed + 1
  end
  if end_time < 0
    let failed = failed + 1
  end
  let gap = degree*(start_time - end_time)
  if start_time - end_time > period/2
    let gap = gap - 360
  end
  if gap < gap_min
    let gap_min = gap
  end
  set previous = $phase
end

* EDGES AT THE SWITCH GATES, WORST PHASE
let rise_worst = 0
let fall_worst = 0
foreach phase LO0 LO90 LO180 LO270
  let edge_start = -1
  let edge_end = -1
  meas tran edge_start when v($phase)=$&low rise=1 td=$&settled
  meas tran edge_end when v($phase)=$&high rise=1 td=$&edge_start
  let rise_edge = edge_end - edge_start
  if edge_start < 0
    let failed = failed + 1
  end
  if rise_edge < 0
    let failed = failed + 1
  end
  if rise_edge > rise_worst
    let rise_worst = rise_edge
  end
  let edge_start = -1
  let edge_end = -1
  meas tran edge_start when v($phase)=$&high fall=1 td=$&settled
  meas tran edge_end when v($phase)=$&low fall=1 td=$&edge_start
  let fall_edge = edge_end - edge_start
  if edge_start < 0
    let failed = failed + 1
  end
  if fall_edge < 0
    let failed = failed + 1
  end
  if fall_edge > fall_worst
    let fall_worst = fall_edge
  end
end

* QUADRATURE SKEW
* At the switch gates, a late Q edge widens LO0 and LO180 and narrows LO90 and LO270.
let lo_skew = (width_LO0_mid + width_LO180_mid - width_LO90_mid - width_LO270_mid)/4
let pair_i = abs(width_LO0_mid - width_LO180_mid)/(width_LO0_mid + width_LO180_mid)
let pair_q = abs(width_LO90_mid - width_LO270_mid)/(width_LO90_mid + width_LO270_mid)
let width_mismatch = 100*pair_i
if pair_q > pair_i
  let width_mismatch = 100*pair_q
end
let sum = 0
foreach pulse 1 2 3
  let i_edge = -1
  let q_edge = -1
  meas tran i_edge when v(I)=$&mid rise=$pulse td=$&settled
  meas tran q_edge when v(Q)=$&mid rise=1 td=$&i_edge
  let sum = sum + q_edge - i_edge
  if q_edge < i_edge
    let failed = failed + 1
  end
  let i_edge = -1
  let q_edge = -1
  meas tran i_edge when v(I)=$&mid fall=$pulse td=$&settled
  meas tran q_edge when v(Q)=$&mid fall=1 td=$&i_edge
  let sum = sum + q_edge - i_edge
  if q_edge < i_edge
    let failed = failed + 1
  end
end
let divider_skew = degree*sum/6 - 90

* START-UP
* The first pulse of any phase that reaches 90% of its settled width ends the start-up.
let start_end = 1
foreach phase LO0 LO90 LO180 LO270
  let full = 0.9*width_{$phase}_mid/degree
  let found = 0
  foreach pulse 1 2 3 4 5 6
    let rise_time = -1
    let fall_time = -1
    meas tran rise_time when v($phase)=$&mid rise=$pulse td=$&clock_edge
    meas tran fall_time when v($phase)=$&mid fall=1 td=$&rise_time
    if rise_time < 0
      let failed = failed + 1
    end
    if found = 0
      if fall_time - rise_time > full
        let found = 1
        if fall_time < start_end
          let start_end = fall_time
        end
      end
    end
  end
end
let start_ns = 1e9*(start_end - clock_edge)

* TEST MODE, ONE QUARTER HELD AFTER EACH STEP EDGE
let high_min = 10
let low_max = -10
let quarter = 0
foreach hold 30.5n 32.5n 34.5n 36.5n 38.5n
  let index = 0
  foreach phase LO0 LO90 LO180 LO270
    let level = -1
    meas tran level find v($phase) at=$hold
    if level < -0.5
      let failed = failed + 1
    end
    if index = quarter - 4*floor(quarter/4)
      if level < high_min
        let high_min = level
      end
    else
      if level > low_max
        let low_max = level
      end
    end
    let index = index + 1
  end
  let quarter = quarter + 1
end

* LO DISABLED WITH THE CLOCK RUNNING
let enable_off = -1
foreach phase LO0 LO90 LO180 LO270
  let level = -1
  meas tran level max v($phase) from=40n to=41n
  if level > enable_off
    let enable_off = level
  end
end

* FIGURES
if failed > 0
  echo "Error: $&failed measures failed"
else
  foreach phase LO0 LO90 LO180 LO270
    let value = width_{$phase}_mid
    echo "{$phase}_width_mid_deg = $&value"
    let value = width_{$phase}_turn_on
    echo "{$phase}_width_on_deg = $&value"
  end
  let rise_ps = 1e12*rise_worst
  let fall_ps = 1e12*fall_worst
  echo "switch_vth_v = $&switch_vth"
  echo "turn_on_v = $&turn_on"
  echo "lo_gap_on_deg = $&gap_min"
  echo "lo_rise_ps = $&rise_ps"
  echo "lo_fall_ps = $&fall_ps"
  echo "lo_skew_deg = $&lo_skew"
  echo "divider_skew_deg = $&divider_skew"
  echo "lo_width_mismatch_pct = $&width_mismatch"
  echo "lo_start_ns = $&start_ns"
  echo "idd_ma = $&idd_ma"
  echo "test_high_min_v = $&high_min"
  echo "test_low_max_v = $&low_max"
  echo "loen_off_max_v = $&enable_off"
end
.endc

.end
