Recqmod mid-band RF block bench: switches, transconductor, tank, balun and detector

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}

* GM BIAS
* Replica of one gm_mid half-circuit at 1/10 width with 10x the degeneration,
* cascode included so that its main device sees the pair's Vds. The resistor
* above the diode sets VCASM about 0.53 V over VGMM, which leaves a mirror
* 0.22 V under VDD at ss_cold. The current is 1/10.3 of 2.5 mA rather than
* 1/10, trimmed to the pair current simulated at tt. The pull-down on VCASM
* stands in for the band steering, which holds the cascodes off in the low band.
ibgm vddb vcasm 243u
xrc vcasm vgmm 0 sky130_fd_pr__res_high_po w=2 l=12.3 ; 2.2k, VCASM - VGMM
xmc vgmm vcasm dr 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=8 as=12 pd=34 ps=51 ; cascode replica
xmr dr vgmm sr 0 sky130_fd_pr__nfet_01v8 w=37.5 l=0.15 nf=5 ad=6.53 as=6.53 pd=46.74 ps=46.74 ; gm device replica
xrr sr 0 0 sky130_fd_pr__res_high_po w=28.65 l=0.5 ; 10x the degeneration
xcg vgmm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; VGMM decoupling
xoff vcasm band_low 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vband band_low 0 0

* DETECTOR BIAS
ibdet vdetb 0 10u
xmd vdetb vdetb vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half a detector device

* FOLLOWER OUTPUTS
* Each follower is a 0.35 V source behind 45 ohm. The I pair carries the
* 25% staircase's wanted tone (0.9 of the 106 mV at the followers) and the LO
* third-harmonic term at a third of its amplitude. LOM0 is held on, so the RF
* node takes the I pair through one switch and settles through the switch and
* its own capacitance as it does in each phase.
vp1 sp1 0 dc 0.35 ac 0.5 sin(0.35 0.0475 1930.46875meg)
vp3 sp sp1 dc 0 sin(0 0.0158333 5769.53125meg)
vn1 sn1 0 dc 0.35 ac 0.5 180 sin(0.35 -0.0475 1930.46875meg)
vn3 sn sn1 dc 0 sin(0 -0.0158333 5769.53125meg)
rfip sp oip 45
rfin sn oin 45
vqp sq 0 0.35
rfqp sq oqp 45
rfqn sq oqn 45

* SWITCHES
vlo0 lom0 0 {vdd}
vlo90 lom90 0 0
vlo180 lom180 0 0
vlo270 lom270 0 0
xmix oip oin oqp oqn rfmp rfmn lom0 lom90 lom180 lom270 0 mixer_switches_mid
iinj 0 rfmp dc 0 ac 0
* Hold the RF nodes at the follower level when every switch is open
rholdp rfmp sq 1g
rholdn rfmn sq 1g

* BLOCKS
* The tank coil's coupling is a parameter, so that a row can hold its low end.
.param coupling=0.7
vsp rfmp gip 0
vsn rfmn gin 0
xgm gip gin vgmm vcasm gop gon 0 gm_mid
vmp outmp gop 0
vmn outmn gon 0
xtank outmp outmn vdd rf_tank_mid coupling={coupling}
xbal outmp outmn rfoutm 0 rf_balun_mid
xdet outmp outmn vdetb vdet vddd 0 power_det

* TOP-LEVEL WIRES
cwrp rfmp 0 12f ; estimated wire load
cwrn rfmn 0 12f ; estimated wire load
cwop outmp 0 20f ; estimated wire load
cwon outmn 0 20f ; estimated wire load

* LOADS
* The two current sources drive the tank alone when the drive is silenced.
iop 0 outmp dc 0 ac 0
ion 0 outmn dc 0 ac 0 180
rload rfoutm 0 50
cpad vdet 0 1p ; pad and probe
rmeter vdet 0 10meg ; DC meter

.control
set num_threads=1
set failed = 0

* OPERATING POINT
op
let gm_current_ma = 1e3*i(vmp)
let gm_supply_ma = -1e3*i(vdd)
let det_supply_ma = -1e3*i(vddd)
let bias_supply_ma = -1e3*i(vddb)
let rfoutm_dc_mv = 1e3*v(rfoutm)
let vgmm = v(vgmm)
let vcasm = v(vcasm)
let vdetb = v(vdetb)
let tank_dc = v(outmp)
let gm_vds_mv = 1e3*(v(xgm.dp) - v(xgm.sp))
let gm_vdsat_mv = 1e3*@m.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm_ms = 1e3*@m.xgm.xm1.msky130_fd_pr__nfet_01v8[gm]
let degeneration_ohm = v(xgm.sp)/i(vmp)
let vdet_off = v(vdet)
let supply = v(vdd)
set vdet_off = $&vdet_off
set supply = $&supply
echo "gm_current_ma = $&gm_current_ma"
echo "gm_supply_ma = $&gm_supply_ma"
echo "det_supply_ma = $&det_supply_ma"
echo "bias_supply_ma = $&bias_supply_ma"
echo "rfoutm_dc_mv = $&rfoutm_dc_mv"
echo "vgmm = $&vgmm"
echo "vcasm = $&vcasm"
echo "vdetb = $&vdetb"
echo "tank_dc = $&tank_dc"
echo "gm_vds_mv = $&gm_vds_mv"
echo "gm_vdsat_mv = $&gm_vdsat_mv"
echo "gm_ms = $&gm_ms"
echo "degeneration_ohm = $&degeneration_ohm"

* TRANSCONDUCTANCE
* Output current over the voltage at gm_mid's inputs, coupling divider and
* degeneration included. It is read at 200 MHz, where the tank is nearly a
* short and the drain capacitance takes no current.
ac lin 1 200meg 200meg
let gm_eff_ms = 1e3*mag((i(vmp)-i(vmn))/(v(gip)-v(gin)))
echo "gm_eff_ms = $&gm_eff_ms"

* INPUT AT THE LO
ac lin 1 1925meg 1925meg
let input_cap_pf = 1e12*imag(i(vsp)/v(gip))/(2*pi*frequency)
echo "input_cap_pf = $&input_cap_pf"

* BAND RESPONSE
* RFOUTM over the follower drive, which carries the RF node's settling as well
* as the tank and balun, 1710 to 1980 MHz in 5 MHz steps.
ac lin 55 1710meg 1980meg
let vpath = mag(v(rfoutm))
let tank_flatness_db = 20*log10(vecmax(vpath)/vecmin(vpath))
echo "tank_flatness_db = $&tank_flatness_db"

ac lin 141 1.2g 2.6g
let vpath = mag(v(rfoutm))
let slope = deriv(vpath)
let f_peak = -1
meas ac f_peak when slope=0 fall=1
if f_peak < 0
  echo "rf_mid_block: no RFOUTM peak between 1.2 and 2.6 GHz"
  set failed = 1
end
let tank_peak_mhz = f_peak/1e6
echo "tank_peak_mhz = $&tank_peak_mhz"

* Tank and balun alone, from a differential current into the tank nodes.
* The loaded Q is read on the tank voltage around its main peak.
alter vp1 acmag = 0
alter vn1 acmag = 0
alter iop acmag = 1
alter ion acmag = 1
ac lin 55 1710meg 1980meg
let zload = mag(v(rfoutm))
let load_flatness_db = 20*log10(vecmax(zload)/vecmin(zload))
echo "load_flatness_db = $&load_flatness_db"

ac lin 221 1.3g 3.5g
let zload = mag(v(rfoutm))
let slope = deriv(zload)
let f_peak = -1
meas ac f_peak when slope=0 fall=1
let ztank = mag(v(outmp)-v(outmn))
let ztank_edge = vecmax(ztank)/sqrt(2)
let slope = deriv(ztank)
let f_tank = -1
let f_low = -1
let f_high = -1
meas ac f_tank when slope=0 fall=1
meas ac f_low when ztank=ztank_edge rise=1
meas ac f_high when ztank=ztank_edge fall=1
if f_peak < 0 or f_tank < 0 or f_low < 0 or f_high < 0
  echo "rf_mid_block: tank and balun response not found between 1.3 and 3.5 GHz"
  set failed = 1
end
let load_peak_mhz = f_peak/1e6
let tank_f0_mhz = f_tank/1e6
let tank_loaded_q = f_tank/(f_high - f_low)
echo "load_peak_mhz = $&load_peak_mhz"
echo "tank_f0_mhz = $&tank_f0_mhz"
echo "tank_loaded_q = $&tank_loaded_q"
alter iop acmag = 0
alter ion acmag = 0

* TRANSIENT
* The drive starts from the operating point above, which gives the detector
* level with no RF. Tones are taken over one baseband period (182.86 ns)
* after 274 ns of settling, on a grid of 32768 points, so that every tone
* falls on a bin. The detector's ripple is read over the last 10 ns, apart
* from its slow settling across the window.
* The step is capped at 11.2 ps. Against a 2.8 ps cap the wanted tone moves
* by 0.02 dB at tt and 0.03 dB at ss_hot, counter-IM3 by 0.02 dB and the
* detector step by 0.6 mV, at under a third of the CPU.
let tbb = 1/5.46875e6
let tstep_grid = tbb/32768
let tstep_cap = tbb/16384
let t_stop = 2.5*tbb
let t_start = t_stop - tbb
let t_half = t_start + tbb/2
let t_last = t_stop - 10n
set tbb = $&tbb
set t_last = $&t_last
set t_start = $&t_start
set t_stop = $&t_stop
set t_half = $&t_half
save v(rfoutm) v(rfmp) v(rfmn) v(vdet)
tran $&tstep_grid $&t_stop $&t_start $&tstep_cap
let vdet_on = -1
let vdet_half = -1
let vdet_max = -1
let vdet_min = -1
meas tran vdet_on avg v(vdet) from=$t_start to=$t_stop
meas tran vdet_half avg v(vdet) from=$t_half to=$t_stop
meas tran vdet_max max v(vdet) from=$t_last to=$t_stop
meas tran vdet_min min v(vdet) from=$t_last to=$t_stop
if vdet_on < 0 or vdet_half < 0 or vdet_max < 0 or vdet_min < 0
  echo "rf_mid_block: detector measure failed"
  set failed = 1
end
let vdet_on_mv = 1e3*vdet_on
let vdet_off_mv = 1e3*$vdet_off
let det_step_mv = vdet_on_mv - vdet_off_mv
let det_settle_mv = 1e3*(vdet_half - vdet_on)
let det_ripple_mv = 1e3*(vdet_max - vdet_min)
echo "vdet_on_mv = $&vdet_on_mv"
echo "vdet_off_mv = $&vdet_off_mv"
echo "det_step_mv = $&det_step_mv"
echo "det_settle_mv = $&det_settle_mv"
echo "det_ripple_mv = $&det_ripple_mv"

* Tones by a rectangular DFT on the grid, last point dropped. The RF node's
* wanted tone is read the same way.
linearize v(rfoutm) v(rfmp) v(rfmn)
let npts = length(time) - 1
let twin = time[0,npts-1] - time[0]
let vout = v(rfoutm)[0,npts-1]
let vnode = v(rfmp)[0,npts-1] - v(rfmn)[0,npts-1]
let harmonic = vector(3)
let harmonic[0] = 353
let harmonic[1] = 1055
let harmonic[2] = 349
let amp = vector(3)
let k = 0
while k < 3
  let phase = 2*pi*harmonic[k]*twin/$tbb
  let re = 2*mean(vout*cos(phase))
  let im = 2*mean(vout*sin(phase))
  let amp[k] = sqrt(re*re + im*im)
  let k = k + 1
end
let phase = 2*pi*353*twin/$tbb
let re = 2*mean(vnode*cos(phase))
let im = 2*mean(vnode*sin(phase))
let rf_node_mv = 1e3*sqrt(re*re + im*im)
let wanted_dbm = 10*log10(amp[0]^2/100/1e-3)
let cim3_dbc = 20*log10(amp[2]/amp[0])
let h3_dbm = 10*log10(amp[1]^2/100/1e-3)
echo "rf_node_mv = $&rf_node_mv"
echo "wanted_dbm = $&wanted_dbm"
echo "cim3_dbc = $&cim3_dbc"
echo "h3_dbm = $&h3_dbm"

* RF NODE SETTLING
* The held switch's on-resistance is read from 10 uA into RFMP. The node's
* capacitance is then read with every switch open, from a current into RFMP
* alone, and taken with the follower's 45 ohm and that on-resistance.
alter vp1 acmag = 0
alter vn1 acmag = 0
alter iinj dc = 10u
save all
op
let ron_ohm = (v(rfmp) - v(oip))/10u
set ron_ohm = $&ron_ohm
echo "ron_ohm = $&ron_ohm"

alter iinj dc = 0
alter vlo0 dc = 0
alter iinj acmag = 1
op
ac lin 1 1925meg 1925meg
let rf_node_cap_pf = 1e12*imag(1/v(rfmp))/(2*pi*frequency)
let rf_node_settle_ps = (45 + $ron_ohm)*rf_node_cap_pf
echo "rf_node_cap_pf = $&rf_node_cap_pf"
echo "rf_node_settle_ps = $&rf_node_settle_ps"

* LOW BAND SELECTED
* Replica current off and VCASM pulled to VSS, as the band steering does.
alter ibgm dc = 0
alter vband dc = $supply
op
let gm_off_ua = 1e6*i(vmp)
echo "gm_off_ua = $&gm_off_ua"

if $failed > 0
  quit 1
end
.endc
.end
