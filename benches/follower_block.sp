Recqmod follower_quad block: follower gain at the tone

* SUPPLIES
* The followers have their own source so that their current can be read alone.
VFOL vdd_fol 0 {vdd}
VBIAS vdd_bias 0 {vdd}

* BIAS
* The bias_gen replicas of bb_block, fed by ideal mirror currents, so that
* the sinks run near 2.5 mA and the outputs near 0.35 V.
IBCM vdd_bias vcmbb 25u
XMCM vcmbb vcmbb vcm_src vcm_src sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCM vcm_src 0 0 sky130_fd_pr__res_high_po w=1 l=41.3
IBNB vdd_bias nbias 25u
XMNB nbias nbias nbias_src 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNB nbias_src 0 0 sky130_fd_pr__res_high_po w=2 l=8.3

* BASEBAND SOURCES
* The 3 kohm source and the RC filter's 0.25 kohm and 4.94 pF stand in as the
* network that drives each gate, on a common mode taken from VCMBB. Q lags I
* by 90 deg.
VSIP src_ip vcmbb dc 0 ac 0.5 0
VSIN src_in vcmbb dc 0 ac 0.5 180
VSQP src_qp vcmbb dc 0 ac 0.5 -90
VSQN src_qn vcmbb dc 0 ac 0.5 90
RSIP src_ip fip 3.25k
RSIN src_in fin 3.25k
RSQP src_qp fqp 3.25k
RSQN src_qn fqn 3.25k
CFIP fip 0 4.94p
CFIN fin 0 4.94p
CFQP fqp 0 4.94p
CFQN fqn 0 4.94p

* DEVICE UNDER TEST
* The p-well to deep n-well diodes sit outside the drawn cell, sized from its
* p-wells: two halves of 42.75 x 12.1 um a follower.
XFOL fip fin fqp fqn oip oin oqp oqn nbias vdd_fol 0 follower_quad
XDIP oip vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDIN oin vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQP oqp vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQN oqn vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4

* SWITCH LOAD
* The eight mixer switches as in mixer_switches, held open, with the
* transconductor input on each RF node.
XP0 rfp lo0 oip 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XN0 rfn lo0 oin 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XP90 rfp lo90 oqn 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XN90 rfn lo90 oqp 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XP180 rfp lo180 oin 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XN180 rfn lo180 oip 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XP270 rfp lo270 oqp 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XN270 rfn lo270 oqn 0 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
VLO0 lo0 0 0
VLO90 lo90 0 0
VLO180 lo180 0 0
VLO270 lo270 0 0
CRFP rfp 0 250f
CRFN rfn 0 250f
RRFP rfp 0 1g
RRFN rfn 0 1g

.control
set num_threads=1

* WELL DIODE SERIES RESISTANCE
* The kit's card leaves about 1e-12 ohm in series; 900 ohm um^2 changes no
* result here and matches the other benches.
altermod xdip:diodeint rs=900
altermod xdin:diodeint rs=900
altermod xdqp:diodeint rs=900
altermod xdqn:diodeint rs=900

* OPERATING POINT
op
set failed = 0
let fol_current_ma = -i(vfol) / 4 * 1000
let out_dc_min = min(v(oip), min(v(oin), min(v(oqp), v(oqn))))
let out_dc_max = max(v(oip), max(v(oin), max(v(oqp), v(oqn))))
let offset_i_mv = (v(oip) - v(oin)) * 1000
let offset_q_mv = (v(oqp) - v(oqn)) * 1000
let sink_vds_mv = 1000 * min(min(v(oip) - v(xfol.tip), v(oin) - v(xfol.tin)), min(v(oqp) - v(xfol.tqp), v(oqn) - v(xfol.tqn)))
echo "fol_current_ma = $&fol_current_ma"
echo "fol_out_dc_min_v = $&out_dc_min"
echo "fol_out_dc_max_v = $&out_dc_max"
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
echo "sink_vds_mv = $&sink_vds_mv"
if fol_current_ma < 1.5 or fol_current_ma > 4
  set failed = 1
end

* GAIN AT THE TONE
* Each pair's differential output over its differential input, read at
* 5.47 MHz; the figure is the lower of the two pairs.
ac dec 50 1meg 20meg
let gain_i_v = mag(v(oip) - v(oin)) / mag(v(fip) - v(fin))
let gain_q_v = mag(v(oqp) - v(oqn)) / mag(v(fqp) - v(fqn))
let gain_i = -1
let gain_q = -1
meas ac gain_i find gain_i_v at=5.46875e6
meas ac gain_q find gain_q_v at=5.46875e6
let bad = $failed
if gain_i <= 0 or gain_q <= 0
  let bad = bad + 1
end
let fol_gain = min(gain_i, gain_q)
echo "fol_gain_i = $&gain_i"
echo "fol_gain_q = $&gain_q"
echo "fol_gain = $&fol_gain"
echo "bench_failures = $&bad"
if bad > 0
  quit 1
end
.endc
.end
