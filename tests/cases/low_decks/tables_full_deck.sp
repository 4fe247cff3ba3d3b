Recqmod block tables, LO0 held
.include /HEADER
.include /NETLIST
.include $ROOT/spice/recqmod.spice
Vground vss 0 0
Cdecouple vdd 0 2n
Vsupply vsup 0 {vdd}
Iref vdd iref 10u
Rsupply vsup vdd 0.2
Vtest test_src 0 {1 * vdd}
Rtest test_src test 1k
Vstep step_src 0 {0 * vdd}
Rstep step_src step 1k
Vrstb rstb_src 0 {0 * vdd}
Rrstb rstb_src rstb 1k
Vloen loen_src 0 {1 * vdd}
Rloen loen_src loen 1k
Vclkp clkp_src 0 0
Vclkn clkn_src 0 {vdd}
Rclkp clkp_src clkp 50
Rclkn clkn_src clkn 50
.param abb={0.1*sqrt(2)/2} fbb={1.4e9/256}
Bip sip_mid 0 V = v(vcmbb) +0 * sin(2 * pi * fbb * time)
Vacip sip sip_mid dc 0 ac 0.5
Rip sip bbip 3k
Bin sin_mid 0 V = v(vcmbb) -0 * sin(2 * pi * fbb * time)
Vacin sin sin_mid dc 0 ac 0.5 180
Rin sin bbin 3k
Bqp sqp_mid 0 V = v(vcmbb) -0 * cos(2 * pi * fbb * time)
Vacqp sqp sqp_mid dc 0 ac 0.5
Rqp sqp bbqp 3k
Bqn sqn_mid 0 V = v(vcmbb) +0 * cos(2 * pi * fbb * time)
Vacqn sqn sqn_mid dc 0 ac 0.5 180
Rqn sqn bbqn 3k
Rload rfout 0 50
Cmeter vdet 0 10p
Ratbp atbp vss 1meg
Ratbn atbn vss 1meg
Vband band_src 0 {0 * vdd}
Rband band_src band 1k
Rloadm rfoutm 0 50
Xdut vdd vss bbip bbin bbqp bbqn vcmbb iref clkp clkn rfout vdet test step rstb loen atbp atbn band rfoutm recqmod
Vgmdiff gmdiff 0 dc 0
Bforcep forcep 0 V = v(xdut.vgm) + v(gmdiff) / 2
Bforcen forcen 0 V = v(xdut.vgm) - v(gmdiff) / 2
Rforcep forcep xdut.xgm.gp 1e12
Rforcen forcen xdut.xgm.gn 1e12
Icmp xdut.xgm.dp 0 dc 0 ac 0
Icmn xdut.xgm.dn 0 dc 0 ac 0
Vcasforce casforce 0 dc 0
Rcasforce casforce xdut.vcas 1e12
Bsinkg sinkg 0 V = v(xdut.nbias) - v(xdut.xfollow.tip)
Bsinkd sinkd 0 V = v(xdut.oip) - v(xdut.xfollow.tip)
Bsinkb sinkb 0 V = -v(xdut.xfollow.tip)
Xsinkrep sinkd sinkg 0 sinkb sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
.control
set num_threads=1
set wr_singlescale
altermod xdut.xdip:diodeint rs=900
altermod xdut.xdin:diodeint rs=900
altermod xdut.xdqp:diodeint rs=900
altermod xdut.xdqn:diodeint rs=900
altermod xdut.xbias.xdcm:diodeint rs=900
op
let lo0_v = v(xdut.lo0)
let lo90_v = v(xdut.lo90)
let vgm_v = v(xdut.vgm)
let vcmbb_v = v(vcmbb)
let tank_dc_v = v(xdut.outp)
let bias_p_ma = -1e3 * i(l.xdut.xtank.lp)
let bias_n_ma = 1e3 * i(l.xdut.xtank.ln)
let sink_vds_dc_mv = 1e3 * (v(xdut.oip) - v(xdut.xfollow.tip))
let sink_vdsat_mv = 1e3 * @m.xsinkrep.msky130_fd_pr__nfet_01v8[vdsat]
let vcas_v = v(xdut.vcas)
echo "lo0_v = $&lo0_v"
echo "lo90_v = $&lo90_v"
echo "vgm_v = $&vgm_v"
echo "vcmbb_v = $&vcmbb_v"
echo "tank_dc_v = $&tank_dc_v"
echo "bias_p_ma = $&bias_p_ma"
echo "bias_n_ma = $&bias_n_ma"
echo "sink_vds_dc_mv = $&sink_vds_dc_mv"
echo "sink_vdsat_mv = $&sink_vdsat_mv"
let vcas_high = vcas_v + 0.02
let vcas_low = vcas_v - 0.02
set vcas_high = $&vcas_high
set vcas_low = $&vcas_low
ac lin 1 705468750.0 705468750.0
let rf = v(xdut.rfp) - v(xdut.rfn)
let gate = (v(xdut.xgm.gp) - v(xdut.xgm.gn)) / rf
let tank = (v(xdut.outp) - v(xdut.outn)) / rf
let gate_re = real(gate)
let gate_im = imag(gate)
let tank_re = real(tank)
let tank_im = imag(tank)
echo "gate_re = $&gate_re"
echo "gate_im = $&gate_im"
echo "tank_re = $&tank_re"
echo "tank_im = $&tank_im"
alter vacip ac = 0
alter vacin ac = 0
alter vacqp ac = 0
alter vacqn ac = 0
alter icmp ac = 1
alter icmn ac = 1
ac lin 1 1000.0 1000.0
let common = (v(xdut.xgm.dp) + v(xdut.xgm.dn)) / 2
let cm_dc_re = real(common)
let cm_dc_im = imag(common)
echo "cm_dc_re = $&cm_dc_re"
echo "cm_dc_im = $&cm_dc_im"
ac lin 1 1389062500.0 1389062500.0
let common = (v(xdut.xgm.dp) + v(xdut.xgm.dn)) / 2
let cm_beat_re = real(common)
let cm_beat_im = imag(common)
echo "cm_beat_re = $&cm_beat_re"
echo "cm_beat_im = $&cm_beat_im"
ac lin 1 1410937500.0 1410937500.0
let common = (v(xdut.xgm.dp) + v(xdut.xgm.dn)) / 2
let cm_double_re = real(common)
let cm_double_im = imag(common)
echo "cm_double_re = $&cm_double_re"
echo "cm_double_im = $&cm_double_im"
alter icmp ac = 0
alter icmn ac = 0
dc vacip -0.35 0.35 0.002
let fol_out = v(xdut.oip)
let fol_sink = v(xdut.oip) - v(xdut.xfollow.tip)
wrdata follower.txt fol_out fol_sink
alter rforcep = 1e-3
alter rforcen = 1e-3
dc vgmdiff -0.8 0.8 0.004
let drain_p = -i(l.xdut.xtank.lp)
let drain_n = i(l.xdut.xtank.ln)
let source_p = v(xdut.xgm.dp)
let source_n = v(xdut.xgm.dn)
let gate_p = v(xdut.xgm.gp) - v(xdut.vgm)
wrdata gm.txt drain_p drain_n source_p source_n gate_p
alter rcasforce = 1e-3
alter vcasforce dc = $vcas_high
dc vgmdiff -0.8 0.8 0.004
let drain_p = -i(l.xdut.xtank.lp)
let drain_n = i(l.xdut.xtank.ln)
let source_p = v(xdut.xgm.dp)
let source_n = v(xdut.xgm.dn)
wrdata gm_high.txt drain_p drain_n source_p source_n
alter vcasforce dc = $vcas_low
dc vgmdiff -0.8 0.8 0.004
let drain_p = -i(l.xdut.xtank.lp)
let drain_n = i(l.xdut.xtank.ln)
let source_p = v(xdut.xgm.dp)
let source_n = v(xdut.xgm.dn)
wrdata gm_low.txt drain_p drain_n source_p source_n
.endc
.end
