Recqmod baseband block: RC filter, follower_quad, mixer_switches and atb_gate

* SUPPLIES
* The followers have their own source so that their current can be read alone.
VDD vdd 0 {vdd}
VFOL vdd_fol 0 {vdd}
VBIAS vdd_bias 0 {vdd}

* BIAS
* Kit replicas of the bias_gen recipe, fed by ideal mirror currents. The
* replica follower is 1/100 of a follower at the same current density, so
* VCMBB sits one follower Vgs above the 0.35 V across its resistor.
IBCM vdd_bias vcmbb 25u
XMCM vcmbb vcmbb vcm_src vcm_src sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCM vcm_src 0 0 sky130_fd_pr__res_high_po w=1 l=41.3

* The sink reference is 1/100 of a sink, with 100 times its degeneration.
IBNB vdd_bias nbias 25u
XMNB nbias nbias nbias_src 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRNB nbias_src 0 0 sky130_fd_pr__res_high_po w=2 l=8.3

* BASEBAND SOURCES
* 0.1 V rms differential a pair, through 3 kohm on each side, on a common mode
* taken from VCMBB. Q lags I by 90 deg.
.param fbb=5.46875e6 apk=0.0707107
VSIP src_ip vcmbb dc 0 ac 0.5 0 sin(0 {apk} {fbb} 0 0 0)
VSIN src_in vcmbb dc 0 ac 0.5 180 sin(0 {apk} {fbb} 0 0 180)
VSQP src_qp vcmbb dc 0 ac 0.5 -90 sin(0 {apk} {fbb} 0 0 -90)
VSQN src_qn vcmbb dc 0 ac 0.5 90 sin(0 {apk} {fbb} 0 0 90)
RSIP src_ip bip 3k
RSIN src_in bin 3k
RSQP src_qp bqp 3k
RSQN src_qn bqn 3k

* DEVICE UNDER TEST
XFILI bip bin fip fin 0 bb_rcfilter
XFILQ bqp bqn fqp fqn 0 bb_rcfilter
XFOL fip fin fqp fqn oip oin oqp oqn nbias vdd_fol 0 follower_quad
XDIP oip vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDIN oin vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQP oqp vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XDQN oqn vdd_fol sky130_fd_pr__model__parasitic__diode_pw2dn area=1034.55 perim=219.4
XMIX oip oin oqp oqn rfp rfn lo0 lo90 lo180 lo270 0 mixer_switches
XATB rfp rfn test atbp atbn vdd 0 atb_gate

* LO DRIVE
* 25% pulses from 20 ohm, each 357 ps wide at half swing.
.param tlo={1/700e6} tedge=40p
VLO0 lo0_src 0 dc 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
VLO90 lo90_src 0 dc 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
VLO180 lo180_src 0 dc 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
VLO270 lo270_src 0 dc 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
RLO0 lo0_src lo0 20
RLO90 lo90_src lo90 20
RLO180 lo180_src lo180 20
RLO270 lo270_src lo270 20

* LOADS
* The transconductor input (coupling capacitor and gate) on each RF node, and
* the test bus pad on each ATB line. TEST is held low as in normal operation.
CRFP rfp 0 250f
CRFN rfn 0 250f
CATBP atbp 0 2p
CATBN atbn 0 2p
VTEST test_src 0 0
RTEST test_src test 100

* SWITCH RESISTANCE
* Raised to 1 mA only in the operating point that holds LO0 high.
IRON 0 rfp dc 0

.control
set num_threads=1

* WELL DIODE SERIES RESISTANCE
* The kit's p-well to deep n-well diode reads its area in um^2 here but keeps
* rs at 9e-10, which leaves about 1e-12 ohm in series and stalls the transient
* at LO edges in the slow corners. Setting rs to 900 ohm um^2 gives 0.7 ohm a
* follower, which changes no result and lets the transient converge.
altermod xdip:diodeint rs=900
altermod xdin:diodeint rs=900
altermod xdqp:diodeint rs=900
altermod xdqn:diodeint rs=900
set failed = 0

* OPERATING POINT
* Every LO source starts low, so all switches are open and the inputs of each
* pair sit together at VCMBB. The pair offsets are read here.
op
let out_dc = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
let out_dc_min = min(v(oip), min(v(oin), min(v(oqp), v(oqn))))
let out_dc_max = max(v(oip), max(v(oin), max(v(oqp), v(oqn))))
let fol_current_ma = -i(vfol) / 4 * 1000
let supply_ma = -(i(vfol) + i(vdd)) * 1000
let bias_ma = -i(vbias) * 1000
let offset_i_mv = (v(oip) - v(oin)) * 1000
let offset_q_mv = (v(oqp) - v(oqn)) * 1000
let sink_vds_dc_mv = (v(oip) - v(xfol.tip)) * 1000
let vcmbb_v = v(vcmbb)
let nbias_v = v(nbias)
echo "fol_out_dc_v = $&out_dc"
echo "fol_out_dc_min_v = $&out_dc_min"
echo "fol_out_dc_max_v = $&out_dc_max"
echo "fol_current_ma = $&fol_current_ma"
echo "supply_ma = $&supply_ma"
echo "bias_ma = $&bias_ma"
echo "offset_i_mv = $&offset_i_mv"
echo "offset_q_mv = $&offset_q_mv"
echo "sink_vds_dc_mv = $&sink_vds_dc_mv"
echo "vcmbb_v = $&vcmbb_v"
echo "nbias_v = $&nbias_v"
if fol_current_ma < 1 or fol_current_ma > 4
  set failed = 1
end

* SWITCH RESISTANCE
let vdd_v = v(vdd)
alter vlo0 dc = $&vdd_v
alter iron dc = 1m
op
let ron_ohm = (v(rfp) - v(oip)) / 1m
echo "ron_ohm = $&ron_ohm"
if ron_ohm < 1 or ron_ohm > 100
  set failed = 1
end
alter vlo0 dc = 0
alter iron dc = 0

* FILTER AND FOLLOWER GAIN
ac dec 100 100k 100meg
let src_diff = v(src_ip) - v(src_in)
let fil_i = vdb(fip, fin) - db(src_diff)
let fil_q = vdb(fqp, fqn) - db(v(src_qp) - v(src_qn))
let fol_i = vdb(oip, oin) - vdb(fip, fin)
let fol_q = vdb(oqp, oqn) - vdb(fqp, fqn)
let path_i = vdb(oip, oin) - db(src_diff)
let fil_dc = 1e3
let filter_gain_db = 1e3
let filter_gain_q_db = 1e3
let filter_corner = 0
let fol_gain_db = 1e3
let fol_gain_q_db = 1e3
let path_gain_db = 1e3
meas ac fil_dc find fil_i at=100k
meas ac filter_gain_db find fil_i at=5.46875e6
meas ac filter_gain_q_db find fil_q at=5.46875e6
let fil_3db = fil_dc - 3
meas ac filter_corner find frequency when fil_i=fil_3db
meas ac fol_gain_db find fol_i at=5.46875e6
meas ac fol_gain_q_db find fol_q at=5.46875e6
meas ac path_gain_db find path_i at=5.46875e6
let bad = 0
if filter_gain_db > 0 or filter_gain_q_db > 0 or fil_dc > 0
  let bad = bad + 1
end
if fol_gain_db > 0 or fol_gain_q_db > 0 or path_gain_db > 0
  let bad = bad + 1
end
if filter_corner < 1e6
  let bad = bad + 1
end
let bad = bad + $failed
set failed = "$&bad"
let filter_corner_mhz = filter_corner / 1e6
let fol_gain = 10^(fol_gain_db / 20)
let fol_gain_q = 10^(fol_gain_q_db / 20)
let tone_peak_v = 0.1414214 * 10^(path_gain_db / 20)
let fol_tone_peak_mv = tone_peak_v * 1000
set tone_peak = "$&tone_peak_v"
echo "filter_corner_mhz = $&filter_corner_mhz"
echo "fol_gain = $&fol_gain"
echo "fol_gain_q = $&fol_gain_q"
echo "fol_tone_peak_mv = $&fol_tone_peak_mv"

* NOISE
* Differential noise at the follower outputs, 31 MHz, with the switches open.
* The 3 kohm sources and the filter resistors are booked apart from the rest.
noise v(oip, oin) vsip lin 2 31e6 31.001e6 1
setplot previous
let total_i = onoise_spectrum[0]^2
let source_i = onoise_rsip[0]^2 + onoise_rsin[0]^2
let source_i = source_i + onoise_r.xfili.xrp.rbody[0]^2 + onoise_r.xfili.xrp.rhead[0]^2
let source_i = source_i + onoise_r.xfili.xrn.rbody[0]^2 + onoise_r.xfili.xrn.rhead[0]^2
let noise_bb_i_dbc_hz = 10 * log10(total_i / $tone_peak^2)
let noise_src_i_dbc_hz = 10 * log10(source_i / $tone_peak^2)
let noise_fol_i_dbc_hz = 10 * log10((total_i - source_i) / $tone_peak^2)
echo "noise_bb_i_dbc_hz = $&noise_bb_i_dbc_hz"
echo "noise_src_i_dbc_hz = $&noise_src_i_dbc_hz"
echo "noise_fol_i_dbc_hz = $&noise_fol_i_dbc_hz"

noise v(oqp, oqn) vsqp lin 2 31e6 31.001e6 1
setplot previous
let total_q = onoise_spectrum[0]^2
let noise_bb_q_dbc_hz = 10 * log10(total_q / $tone_peak^2)
echo "noise_bb_q_dbc_hz = $&noise_bb_q_dbc_hz"

* TRANSIENT
* Two baseband periods settle the filter (15 time constants), and the third
* (128 LO periods) is analysed on 32768 points. The run ends a little later so
* that its last point does not fall on an LO edge.
save v(oip) v(oin) v(oqp) v(oqn) v(rfp) v(rfn) v(xfol.tip) v(xfol.tin) v(xfol.tqp) v(xfol.tqn)
tran 5.580357e-12 548.6n 365.7142857n 10p
linearize v(oip) v(oin) v(oqp) v(oqn) v(rfp) v(rfn) v(xfol.tip) v(xfol.tin) v(xfol.tqp) v(xfol.tqn)
let bad = $failed
if length(time) < 32768
  let bad = bad + 1
end
let last = 32767
let phase = 2 * pi * 5.46875e6 * (time[0,last] - time[0])
let rf_diff = v(rfp) - v(rfn)
let rf_diff = rf_diff[0,last]
let bb_diff = v(oip) - v(oin)
let bb_diff = bb_diff[0,last]

* Bins: 129 is the wanted sideband, 127 the image, 1 and 3 the baseband tone.
let wanted = 2 * sqrt(mean(rf_diff * cos(129 * phase))^2 + mean(rf_diff * sin(129 * phase))^2)
let image = 2 * sqrt(mean(rf_diff * cos(127 * phase))^2 + mean(rf_diff * sin(127 * phase))^2)
let bb_first = 2 * sqrt(mean(bb_diff * cos(phase))^2 + mean(bb_diff * sin(phase))^2)
let bb_third = 2 * sqrt(mean(bb_diff * cos(3 * phase))^2 + mean(bb_diff * sin(3 * phase))^2)
let rf_wanted_db = 20 * log10(wanted / 0.1414214)
let rf_image_dbc = 20 * log10(image / wanted)
let fol_tone_tran_mv = bb_first * 1000
let fol_hd3_dbc = 20 * log10(bb_third / bb_first)
echo "rf_wanted_db = $&rf_wanted_db"
echo "rf_image_dbc = $&rf_image_dbc"
echo "fol_tone_tran_mv = $&fol_tone_tran_mv"
echo "fol_hd3_dbc = $&fol_hd3_dbc"

* SINK HEADROOM
* The LO ripple on the follower outputs lasts tens of picoseconds, so the
* baseband headroom is taken from the mean and the tone component of each
* sink's drain-source voltage. An LTE trough is 2.09 times the tone's swing
* below the mean, the ratio of an LTE peak (9.4 dB crest) to a tone peak of
* the same rms.
let vds_ip = v(oip) - v(xfol.tip)
let vds_in = v(oin) - v(xfol.tin)
let vds_qp = v(oqp) - v(xfol.tqp)
let vds_qn = v(oqn) - v(xfol.tqn)
let sink_vds_inst_mv = 1000 * min(min(vecmin(vds_ip), vecmin(vds_in)), min(vecmin(vds_qp), vecmin(vds_qn)))
let vds_ip = vds_ip[0,last]
let vds_in = vds_in[0,last]
let vds_qp = vds_qp[0,last]
let vds_qn = vds_qn[0,last]
let swing_ip = 2 * sqrt(mean(vds_ip * cos(phase))^2 + mean(vds_ip * sin(phase))^2)
let swing_in = 2 * sqrt(mean(vds_in * cos(phase))^2 + mean(vds_in * sin(phase))^2)
let swing_qp = 2 * sqrt(mean(vds_qp * cos(phase))^2 + mean(vds_qp * sin(phase))^2)
let swing_qn = 2 * sqrt(mean(vds_qn * cos(phase))^2 + mean(vds_qn * sin(phase))^2)
let low_i = min(mean(vds_ip) - swing_ip, mean(vds_in) - swing_in)
let low_q = min(mean(vds_qp) - swing_qp, mean(vds_qn) - swing_qn)
let lte_i = min(mean(vds_ip) - 2.09 * swing_ip, mean(vds_in) - 2.09 * swing_in)
let lte_q = min(mean(vds_qp) - 2.09 * swing_qp, mean(vds_qn) - 2.09 * swing_qn)
let sink_vds_mean_mv = 1000 * min(min(mean(vds_ip), mean(vds_in)), min(mean(vds_qp), mean(vds_qn)))
let sink_vds_min_mv = 1000 * min(low_i, low_q)
let sink_vds_lte_mv = 1000 * min(lte_i, lte_q)
let out_mean = v(oip) + v(oin) + v(oqp) + v(oqn)
let fol_out_mean_v = mean(out_mean[0,last]) / 4
echo "fol_out_mean_v = $&fol_out_mean_v"
echo "sink_vds_mean_mv = $&sink_vds_mean_mv"
echo "sink_vds_min_mv = $&sink_vds_min_mv"
echo "sink_vds_lte_mv = $&sink_vds_lte_mv"
echo "sink_vds_inst_mv = $&sink_vds_inst_mv"

if wanted < 0.01 or bb_first < 0.01
  let bad = bad + 1
end
echo "bench_failures = $&bad"
.endc
.end
