Recqmod RF block bench: transconductor, tank, balun and detector

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddb vddb 0 {vdd}

* GM BIAS
* Replica of one transconductor half-circuit at 1/72 width with 72x the
* degeneration, cascode included so that its main device sees the pair's Vds.
* The resistor above the diode sets VCAS 0.6 V over VGM. The current is
* 1/75.5 of 3.2 mA rather than 1/72, trimmed to the pair current simulated
* at tt, because the narrow replica runs at a slightly different density.
ibgm vddb vcas 42.4u
xrc vcas vgm 0 sky130_fd_pr__res_high_po w=1 l=42.1 ; 14.2k, VCAS - VGM
xmc vgm vcas dr 0 sky130_fd_pr__nfet_g5v0d10v5 w=13.9 l=0.5 nf=1 ad=6.95 as=6.95 pd=28.8 ps=28.8 ; cascode replica
xmr dr vgm sr 0 sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16 ; gm device replica
xrr sr 0 0 sky130_fd_pr__res_high_po w=1.5 l=0.5 ; 72x the degeneration

* DETECTOR BIAS
ibdet vdetb 0 10u
xmd vdetb vdetb vddb vddb sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; half a detector device

* RF DRIVE
* Stands in for the switch node: 25 ohm a side, 0.35 V, the wanted tone and
* the LO third-harmonic term at a third of its amplitude.
vp1 sp1 0 dc 0.35 ac 0.5 sin(0.35 0.0475 705.46875meg)
vp3 sp sp1 dc 0 sin(0 0.0158333 2094.53125meg)
vn1 sn1 0 dc 0.35 ac 0.5 180 sin(0.35 -0.0475 705.46875meg)
vn3 sn sn1 dc 0 sin(0 -0.0158333 2094.53125meg)
rsp sp rfp 25
rsn sn rfn 25

* BLOCKS
* The tank coil's coupling is a parameter, so that a row can hold the low end.
.param coupling=0.7
xgm rfp rfn vgm vcas gop gon 0 gm_cascode
vmp outp gop 0
vmn outn gon 0
xtank outp outn vdd rf_tank coupling={coupling}
xbal outp outn rfout 0 rf_balun
xdet outp outn vdetb vdet vddd 0 power_det

* LOADS
rload rfout 0 50
cpad vdet 0 1p ; pad and probe
rmeter vdet 0 10meg ; DC meter

.control
set num_threads=1
set sqrnoise
set failed = 0

* OPERATING POINT
op
let gm_current_ma = 1e3*i(vmp)
let gm_supply_ma = -1e3*i(vdd)
let det_supply_ma = -1e3*i(vddd)
let bias_supply_ma = -1e3*i(vddb)
let rfout_dc_mv = 1e3*v(rfout)
let vgm = v(vgm)
let vcas = v(vcas)
let vdetb = v(vdetb)
let tank_dc = v(outp)
let gm_ms = 1e3*(@m.xgm.xm1a.msky130_fd_pr__nfet_01v8[gm] + @m.xgm.xm1b.msky130_fd_pr__nfet_01v8[gm])
let degeneration_ohm = v(xgm.sp)/i(vmp)
let vov_eff = 2*i(vmp)/(gm_ms/1e3)
let lte_limit_mv = 1e3*vov_eff*(1 + gm_ms*degeneration_ohm/1e3)
let vdet_off = v(vdet)
set vdet_off = $&vdet_off
echo "gm_current_ma = $&gm_current_ma"
echo "gm_supply_ma = $&gm_supply_ma"
echo "det_supply_ma = $&det_supply_ma"
echo "bias_supply_ma = $&bias_supply_ma"
echo "rfout_dc_mv = $&rfout_dc_mv"
echo "vgm = $&vgm"
echo "vcas = $&vcas"
echo "vdetb = $&vdetb"
echo "tank_dc = $&tank_dc"
echo "gm_ms = $&gm_ms"
echo "degeneration_ohm = $&degeneration_ohm"
echo "lte_limit_mv = $&lte_limit_mv"

* TRANSCONDUCTANCE
* Output current over RF node voltage, with the coupling divider and the
* degeneration. It is read at the ammeters at 20 MHz, where the tank is
* nearly a short.
ac lin 1 20meg 20meg
let gm_eff_ms = 1e3*mag((i(vmp)-i(vmn))/(v(rfp)-v(rfn)))
echo "gm_eff_ms = $&gm_eff_ms"

ac lin 1 705.46875meg 705.46875meg
let cin_ff = 1e15*imag((v(sp)-v(rfp))/25/v(rfp))/(2*pi*frequency)
echo "cin_ff = $&cin_ff"

* The 16-tone LTE record on transistors (make lte, 9.36 dB crest at the
* tone's rms) peaks at 349 mV differential on the RF node at tt, 174.4 mV
* a side. Above lte_limit_mv at the gate the far side of the pair cuts off.
let lte_peak_mv = 174.4*mag((v(xgm.gp)-v(xgm.gn))/(v(rfp)-v(rfn)))
echo "lte_peak_mv = $&lte_peak_mv"

* TANK
ac lin 701 400meg 1.1g
let vtank = mag(v(outp)-v(outn))
let vtank_peak = vecmax(vtank)
let vtank_edge = vtank_peak/sqrt(2)
let slope = deriv(vtank)
let f_low = -1
let f_high = -1
let f_res = -1
let vtank_tone = -1
meas ac f_low when vtank=vtank_edge rise=1
meas ac f_high when vtank=vtank_edge fall=1
meas ac f_res when slope=0 fall=1
meas ac vtank_tone find vtank at=705.46875meg
if f_low < 0 or f_high < 0 or f_res < 0 or vtank_tone < 0
  echo "rf_block: tank resonance not found between 400 MHz and 1.1 GHz"
  set failed = 1
end
let tank_f0_mhz = f_res/1e6
let tank_loaded_q = f_res/(f_high - f_low)
let tank_detune_db = 20*log10(vtank_tone/vtank_peak)
echo "tank_f0_mhz = $&tank_f0_mhz"
echo "tank_loaded_q = $&tank_loaded_q"
echo "tank_detune_db = $&tank_detune_db"

* TRANSIENT
* The drive starts from the operating point above, which gives the detector
* level with no RF. Tones are taken over one baseband period (182.86 ns)
* after 274 ns of settling, on a grid of 32768 points, so that every tone
* falls on a bin.
let tbb = 1/5.46875e6
let tstep_grid = tbb/32768
let t_stop = 2.5*tbb
let t_start = t_stop - tbb
let t_half = t_start + tbb/2
set tbb = $&tbb
set t_start = $&t_start
set t_stop = $&t_stop
set t_half = $&t_half
tran $&tstep_grid $&t_stop $&t_start $&tstep_grid
let vdet_on = -1
let vdet_half = -1
meas tran vdet_on avg v(vdet) from=$t_start to=$t_stop
meas tran vdet_half avg v(vdet) from=$t_half to=$t_stop
if vdet_on < 0 or vdet_half < 0
  echo "rf_block: detector measure failed"
  set failed = 1
end
let vdet_on_mv = 1e3*vdet_on
let vdet_off_mv = 1e3*$vdet_off
let det_step_mv = vdet_on_mv - vdet_off_mv
let det_settle_mv = 1e3*(vdet_half - vdet_on)
echo "vdet_on_mv = $&vdet_on_mv"
echo "vdet_off_mv = $&vdet_off_mv"
echo "det_step_mv = $&det_step_mv"
echo "det_settle_mv = $&det_settle_mv"

* Tones by a rectangular DFT on the grid, last point dropped
linearize v(rfout)
let npts = length(time) - 1
let vwin = v(rfout)[0,npts-1]
let twin = time[0,npts-1] - time[0]
let harmonic = vector(3)
let harmonic[0] = 129
let harmonic[1] = 383
let harmonic[2] = 125
let amp = vector(3)
let k = 0
while k < 3
  let phase = 2*pi*harmonic[k]*twin/$tbb
  let re = 2*mean(vwin*cos(phase))
  let im = 2*mean(vwin*sin(phase))
  let amp[k] = sqrt(re*re + im*im)
  let k = k + 1
end
let wanted_dbm = 10*log10(amp[0]^2/100/1e-3)
let cim3_dbc = 20*log10(amp[2]/amp[0])
let h3_dbm = 10*log10(amp[1]^2/100/1e-3)
let vpk_wanted = amp[0]
set vpk_wanted = $&vpk_wanted
echo "wanted_dbm = $&wanted_dbm"
echo "cim3_dbc = $&cim3_dbc"
echo "h3_dbm = $&h3_dbm"

* NOISE
* Density at RFOUT 31 MHz either side of f_LO, against the wanted tone from
* the transient. The first run has the 25 ohm sources in place. The second
* silences them and the 50 ohm load, which leaves the noise of the cells.
noise v(rfout) vp1 lin 2 669meg 731meg
setplot previous
let carrier = $vpk_wanted^2/2
let n_669 = 10*log10(onoise_spectrum[0]/carrier)
let n_731 = 10*log10(onoise_spectrum[1]/carrier)
let gm_noise_dbc_hz = max(n_669, n_731)
echo "gm_noise_669_dbc_hz = $&n_669"
echo "gm_noise_731_dbc_hz = $&n_731"
echo "gm_noise_dbc_hz = $&gm_noise_dbc_hz"

alter rsp noisy=0
alter rsn noisy=0
alter rload noisy=0
noise v(rfout) vp1 lin 2 669meg 731meg
setplot previous
let carrier = $vpk_wanted^2/2
let cell_noise_dbc_hz = 10*log10(max(onoise_spectrum[0], onoise_spectrum[1])/carrier)
echo "cell_noise_dbc_hz = $&cell_noise_dbc_hz"

if $failed > 0
  quit 1
end
.endc
.end
