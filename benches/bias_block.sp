Recqmod bias block bench: bias_gen start-up and IREF step with its real loads

* SUPPLY AND REFERENCE
* IREF rises with the supply, as from an off-chip reference, and steps by 5%
* at 800 ns with a 2 ns edge.
.param tstep=800n tedge=2n
Vsupply vsup 0 pwl(0 0 5n {vdd})
Rsupply vsup vdd 0.2
Iref vdd iref pwl(0 0 5n 10u {tstep} 10u {tstep+tedge} 10.5u)

* BIAS UNDER TEST
Xbias iref nbias vcmbb vgm vcas vdetb 0 vdd vgmm vcasm ibm vdd 0 bias_gen
Ribm ibm 0 10k ; stands in for lo_mid's bias input

* FOLLOWER SINKS ON NBIAS
* The followers take their gates through the 3 kohm sources and the filters, as
* in the chain, so that the sinks see their own drain voltage. The baseband
* driver takes VCMBB as its reference, so each source copies VCMBB and draws
* nothing from it.
Esip sip 0 vcmbb 0 1
Esin sin 0 vcmbb 0 1
Esqp sqp 0 vcmbb 0 1
Esqn sqn 0 vcmbb 0 1
Rip sip bip 3k
Rin sin bin 3k
Rqp sqp bqp 3k
Rqn sqn bqn 3k
Xfilter_i bip bin fip fin 0 bb_rcfilter
Xfilter_q bqp bqn fqp fqn 0 bb_rcfilter
Vfollow vdd vdd_fol 0
Xfollow fip fin fqp fqn oip oin oqp oqn nbias vdd_fol 0 follower_quad
XDIP oip vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDIN oin vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQP oqp vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQN oqn vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4

* TRANSCONDUCTOR ON VGM AND VCAS
* The RF nodes are held at 0.35 V through 25 ohm with every LO phase low, so
* that VGM shows its replica loop alone. With a switch pair on, the 20 mV or so
* that VCMBB moves at the IREF step reached VGM through the follower outputs and
* the coupling capacitors, and VGM's own step is under 2.5 mV.
Xmix oip oin oqp oqn rfp rfn 0 0 0 0 0 mixer_switches
Vhold hold 0 pwl(0 0 5n 0.35)
Rholdp hold rfp 25
Rholdn hold rfn 25
Xgm rfp rfn vgm vcas gop gon 0 gm_cascode
Vgmp outp gop 0
Vgmn outn gon 0
Xtank outp outn vdd rf_tank
Xdet outp outn vdetb vdet vdd 0 power_det
Cmeter vdet 0 10p

* WIRE LOADS OF THE BIAS LINES
Cw_nbias nbias 0 10f
Cw_vgm vgm 0 10f
Cw_vcas vcas 0 10f
Cw_vdetb vdetb 0 5f

.control
set num_threads=1
option noinit

* WELL DIODE SERIES RESISTANCE
* The kit's pw2dn card leaves almost no series resistance at the um scale.
* Give each well the 900 ohm um2 that the card means.
altermod xdip:diodeint rs=900
altermod xdin:diodeint rs=900
altermod xdqp:diodeint rs=900
altermod xdqn:diodeint rs=900
altermod xbias.xdcm:diodeint rs=900

* The loop moves by a few millivolts for the 5% step, so the 1% band of the
* step is tens of microvolts. Tight tolerances keep the solver error below it.
option reltol=1e-5 vntol=1e-8 abstol=1e-13
save v(vgm) v(vcas) v(nbias) v(vcmbb) v(iref) v(vdd) v(oip) v(oin) v(oqp) v(oqn)
save i(vgmp) i(vgmn) i(vfollow)
tran 0.1n 1400n 0 0.5n

let failed = 0
let t_step = 800e-9

* FINAL LEVELS, BEFORE AND AFTER THE STEP
foreach node vgm vcas nbias vcmbb
  let before_{$node} = -1
  let after_{$node} = -1
  let drift_{$node} = -1
  meas tran before_{$node} avg v($node) from=780n to=800n
  meas tran after_{$node} avg v($node) from=1380n to=1400n
  meas tran drift_{$node} avg v($node) from=700n to=720n
  let lowest = min(before_{$node}, min(after_{$node}, drift_{$node}))
  if lowest <= 0
    let failed = failed + 1
  end
end
let gm_current = -1
let fol_current = -1
meas tran gm_current avg i(vgmp) from=780n to=800n
meas tran fol_current avg i(vfollow) from=780n to=800n
if gm_current <= 0 or fol_current <= 0
  let failed = failed + 1
end

* HEADROOM AND FOLLOWER LEVEL
let supply_v = -1
meas tran supply_v avg v(vdd) from=780n to=800n
let follower_sum = 0
let lowest = supply_v
foreach node oip oin oqp oqn
  let level_{$node} = -1
  meas tran level_{$node} avg v($node) from=780n to=800n
  let lowest = min(lowest, level_{$node})
  let follower_sum = follower_sum + level_{$node}
end
if lowest <= 0
  let failed = failed + 1
end
let follower_v = follower_sum/4
let pgm_vds_v = supply_v - before_vcas
let vcas_over_vgm_v = before_vcas - before_vgm

* START-UP
* The start-up time is the end of the last sample span outside the 1% band
* around the level held before the step, counted from the start of the supply
* ramp and interpolated in that span. A failed .meas here would void the run,
* so the band exit is found on the waveform itself.
let sample = vector(length(time))
let before_edge = time lt 800n
foreach node vgm vcas nbias vcmbb
  let final = before_{$node}
  let deviation = abs(v($node) - final)
  let band = 0.01*final
  let outside = (deviation gt band)*before_edge
  let last = vecmax(outside*sample)
  let start = -1
  if last > 0
    let span = deviation[last] - deviation[last+1]
    let start = time[last] + (time[last+1] - time[last])*(deviation[last] - band)/span
  end
  if start < 0 or start > 700e-9
    let failed = failed + 1
  end
  let start_{$node} = start
end

* IREF STEP
* Overshoot is the largest excursion past the new level, in percent of the
* step. Settling is the last exit from a band of 1% of the step around the
* new level, counted from the start of the IREF edge.
let after_edge = time ge 800n
foreach node vgm nbias
  let step = after_{$node} - before_{$node}
  let direction = 1
  if step < 0
    let direction = -1
  end
  let step_size = abs(step)
  if step_size < 1e-4
    let failed = failed + 1
  end
  let peak = -1
  if direction > 0
    meas tran peak max v($node) from=800n to=1400n
  else
    meas tran peak min v($node) from=800n to=1400n
  end
  if peak < 0
    let failed = failed + 1
  end
  let overshoot = 100*direction*(peak - after_{$node})/step_size
  if overshoot < 0
    let overshoot = 0
  end
  let overshoot_{$node} = overshoot

  let deviation = abs(v($node) - after_{$node})
  let band = 0.01*step_size
  let outside = (deviation gt band)*after_edge
  let last = vecmax(outside*sample)
  let settle = -1
  if last > 0
    let span = deviation[last] - deviation[last+1]
    let settle = time[last] + (time[last+1] - time[last])*(deviation[last] - band)/span - t_step
  end
  if settle < 0 or settle > 500e-9
    let failed = failed + 1
  end
  let settle_{$node} = settle
  let step_{$node} = 1000*step

  * The level must hold before the step, or the step reads the start-up.
  let drift = abs(before_{$node} - drift_{$node})
  if drift > 0.01*step_size
    let failed = failed + 1
  end
end

* FIGURES
if failed > 0
  echo "Error: $&failed measures failed"
end
foreach node vgm vcas nbias vcmbb
  let value = before_{$node}
  echo "{$node}_v = $&value"
  let value = 1e9*start_{$node}
  echo "{$node}_start_ns = $&value"
end
foreach node vgm nbias
  let value = step_{$node}
  echo "{$node}_step_mv = $&value"
  let value = overshoot_{$node}
  echo "{$node}_overshoot_pct = $&value"
  let value = 1e9*settle_{$node}
  echo "{$node}_settle_ns = $&value"
end
echo "follower_v = $&follower_v"
echo "pgm_vds_v = $&pgm_vds_v"
echo "vcas_over_vgm_v = $&vcas_over_vgm_v"
let gm_current_ma = 1e3*gm_current
let sink_current_ma = 1e3*fol_current/4
echo "gm_current_ma = $&gm_current_ma"
echo "sink_current_ma = $&sink_current_ma"
echo "bench_failures = $&failed"
.endc
.end
