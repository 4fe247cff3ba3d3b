Recqmod switch block: LO gate loads, RF node loads and on-resistance of mixer_switches

* TERMINALS
* Follower outputs at their 0.35 V operating point. The RF nodes sit 1 mV
* above them, so each switch that is on carries 1 mV over its on-resistance.
.param on0=0 on90=0 on180=0 on270=0
.param ac0=0 ac90=0 ac180=0 ac270=0 acp=0 acn=0
VOIP oip 0 0.35
VOIN oin 0 0.35
VOQP oqp 0 0.35
VOQN oqn 0 0.35
VRFP rfp 0 dc 0.351 ac {acp}
VRFN rfn 0 dc 0.351 ac {acn}
VLO0 lo0 0 dc {vdd*on0} ac {ac0}
VLO90 lo90 0 dc {vdd*on90} ac {ac90}
VLO180 lo180 0 dc {vdd*on180} ac {ac180}
VLO270 lo270 0 dc {vdd*on270} ac {ac270}

* DEVICE UNDER TEST
XDUT oip oin oqp oqn rfp rfn lo0 lo90 lo180 lo270 0 mixer_switches

.control
set num_threads=1
let omega = 2*pi*700e6

* LO LOADS, PHASE ON
* Each phase in turn is at the supply with its pair on, the others low, and
* its port alone carries the AC drive.
foreach phase 0 90 180 270
  alterparam on$phase = 1
  alterparam ac$phase = 1
  reset
  op
  let ron_p = -1e-3/i(vrfp)
  let ron_n = -1e-3/i(vrfn)
  echo "ron_p{$phase}_ohm = $&ron_p"
  echo "ron_n{$phase}_ohm = $&ron_n"
  ac lin 1 700meg 700meg
  let c_on = -1e15*imag(i(vlo$phase))/omega
  echo "c_lo{$phase}_on_ff = $&c_on"
  alterparam on$phase = 0
  alterparam ac$phase = 0
end

* LO LOADS, ALL OFF
foreach phase 0 90 180 270
  alterparam ac$phase = 1
  reset
  ac lin 1 700meg 700meg
  let c_off = -1e15*imag(i(vlo$phase))/omega
  echo "c_lo{$phase}_off_ff = $&c_off"
  alterparam ac$phase = 0
end

* RF NODE LOADS, ALL OFF
alterparam acp = 1
reset
ac lin 1 700meg 700meg
let c_rfp = -1e15*imag(i(vrfp))/omega
echo "c_rfp_ff = $&c_rfp"
alterparam acp = 0
alterparam acn = 1
reset
ac lin 1 700meg 700meg
let c_rfn = -1e15*imag(i(vrfn))/omega
echo "c_rfn_ff = $&c_rfn"
.endc
.end
