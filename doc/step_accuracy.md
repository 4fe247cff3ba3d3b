# Step control and image rejection accuracy

CI's cost is set by the transients' timepoints, so each bench's step control was relaxed as far as
its figures allow. Every changed bench keeps its earlier setting under the parameter `reference`
(reference=1, the setting before the verification budget; reference=0, the one that CI uses), so
that both run side by side from one deck.

| Bench | Reference setting | CI setting | CPU of one run in CI, seconds |
|---|---|---|---|
| chain | 5 ps cap, 582.86 ns | 20 ps cap, trtol 20, KLU, 582.86 ns | 267 to 304 |
| model | its own chain at 5 ps, path curves at 4 ps, full DC sweeps | a 482.86 ns whole-circuit reference without the muted reading and the path curves at the chain's setting, narrower DC sweeps | 437 to 545 a corner in five ngspice runs, the largest 262 |
| mismatch | path-gain transients at a 4 ps cap | 8 ps cap on KLU | 57 to 76 |
| lo_clock | 2 ps cap | 20 ps cap | 47 to 61 |
| lo_block | 2 ps cap | 5 ps cap | 29 to 45 |
| dctest | analog tester clock, 1 ns step, trtol 1 under XSPICE, 1.3 us | tester clock as d_source events, 5 ns cap, xtrtol 7, KLU, 1.15 us | 6 to 7 (good part), 33 to 39 (weak-follower fault) |

The CPU figures are from the CI run of 6736654 on 8 cores (README). Before, under CI's load, a
chain run took 1180 to 1630 s, a model run 1820 to 2520 s in two ngspice processes, a mismatch sample
about 250 s and a weak-follower fault run about 640 s.

## Runs

- Chain and model, reference=1: `signoff sim signoff/recqmod.toml chain --corner C` and `model
  --corner C` at tt and ss_hot on a clone of 24f93b0, the landed benches, which reference=1
  reproduces line for line. Machine loaded with about 17 runs on 8 cores.
- Chain and model, reference=0: the same benches in the CI run of 447ae63 (`signoff run` in
  .ci/run on a clean clone with an empty HOME).
- Mismatch: `signoff sim signoff/recqmod.toml mismatch --corner ss_cold --samples 10 --at
  reference=0,1 -j 3` on a clone of 15757b7, whose benches are those of 447ae63. Sample 10 is the
  worst of CI's 30 in skew, gain mismatch and image rejection.
- lo_block at the four locked and the eleven crossed LO corners (`signoff sim signoff/crossed.toml
  lo_block --corner ... --at reference=0,1 -j 6`) with the 5 ps cap of the final commit, lo_clock
  at tt, ss_cold and ff_hot on the working tree of e83a65c, and the DC test at the four locked
  corners and the five resistor crossings on that of 14a0eb3, each with `--at reference=0,1`.

All figures are on the extracted follower_quad and mixer_switches with the other cells as
schematics, except lo_block and lo_clock, which hold the LO cells alone. `python3 doc/records.py
accuracy FOLDER ...` wrote each table from the runs' folders; `make accuracy` repeats the chain,
model and mismatch runs.

## What the record shows

- Every chain and model figure with a tolerance holds it at tt and ss_hot. Image rejection comes
  closest: 0.97 dB under the 5 ps cap at tt, against a 1 dB tolerance, with 68.1 dBc against the
  30 dBc row. A 15 ps cap read image rejection further off (67.41 dBc), so a finer cap is not
  always closer, and any change of the chain's step control needs its own side-by-side run.
- The tolerance was shown at the nominal clock, where the image sits near -68 dBc. With a skewed
  clock the image is near -40 dBc, and there the 20 ps cap read 47.0 dBc at tt with 20 ps of leg
  skew against 41.2 dBc at the 5 ps cap (doc/clock_legs.md). Records of a large image, such as
  the clock-leg and duty sweeps, are therefore checked at the reference step control where a
  figure is used.
- The model's counter-IM3 changed its equations (R29) along with the step control, so its model
  figures move by 2 to 6 dB and carry no tolerance here; the transistor figures beside them do.
- In the mismatch runs, nine of the ten samples and the nominal run hold every tolerance. Sample 5
  moves its image rejection by 0.38 dB (55.00 to 54.62 dBc) against a 0.3 dB tolerance; the move
  is 0.08% of the wanted sideband in image amplitude, while the worst sample (10) moves by 0.03
  dB. Sample 3's skew moves by 0.019 deg against 0.02. The miss stands in signoff/pending.
- lo_clock keeps no overlap and no crossing at every corner, and its start figure moves by under
  0.01 clock periods. lo_block's gap at the turn-on level moves by at most 0.06 deg over the
  fifteen corners, and its width mismatch by under 0.001 percentage points. A 10 ps cap, the first
  choice, kept the gap within 0.14 deg at tt, ff_hot and fs_hot_hv but moved it by 1.40 deg at
  ff_cold_hv (2.29 to 0.89 deg), past the 1 deg tolerance, which the CI run of 447ae63 showed; the
  cap is 5 ps.
- The DC test's readings move by at most 0.01 mV and its hold times by 0.01 ns, and both layout
  faults are still caught at every corner (weak follower: I difference -7 to 13 mV against 95 mV).

## Chain, model and mismatch

| Bench | Corner | Figure | Reference step control | CI step control | Change | Tolerance |
|---|---|---|---|---|---|---|
| chain | ss_hot | cim3_dbc | -53.91 | -54.89 | -0.978 | 1.5 |
| chain | ss_hot | det_full_drift_mv | 0.3179 | 0.3426 | +0.0247 |  |
| chain | ss_hot | det_full_v | 0.8702 | 0.8696 | -0.0006 |  |
| chain | ss_hot | det_muted_drift_mv | 0.1151 | 0.1158 | +0.0007 |  |
| chain | ss_hot | det_muted_v | 0.7185 | 0.7185 | +0 |  |
| chain | ss_hot | det_step_mv | 151.7 | 151.1 | -0.566 | 2 |
| chain | ss_hot | filter_i_mv | 117.7 | 117.7 | -0.0036 |  |
| chain | ss_hot | filter_q_mv | 117.7 | 117.7 | -0.0035 |  |
| chain | ss_hot | follower_gain_i | 0.9173 | 0.9174 | +0.0001 |  |
| chain | ss_hot | follower_gain_q | 0.9173 | 0.9173 | +0 |  |
| chain | ss_hot | follower_i_mv | 107.9 | 107.9 | +0.0039 |  |
| chain | ss_hot | follower_q_mv | 107.9 | 107.9 | +0.0028 |  |
| chain | ss_hot | irr_dbc | 62.44 | 61.71 | -0.736 | 1 |
| chain | ss_hot | lo_duty_on_pct | 20.91 | 20.76 | -0.141 |  |
| chain | ss_hot | lo_gap_on_deg | 14.71 | 15.23 | +0.515 | 1 |
| chain | ss_hot | lo_leak_dbc | -74.21 | -74.22 | -0.0138 |  |
| chain | ss_hot | lo_start_ns | 0.9176 | 0.9183 | +0.0007 |  |
| chain | ss_hot | nbias_start_ns | 78.93 | 78.93 | +0 |  |
| chain | ss_hot | power_mw | 33.66 | 33.67 | +0.0152 | 0.1 |
| chain | ss_hot | rf_node_ratio | 0.7305 | 0.7293 | -0.0012 |  |
| chain | ss_hot | rf_wanted_mv | 85.95 | 85.81 | -0.144 |  |
| chain | ss_hot | rfout_dc_mv | -0.0001 | 0.0363 | +0.0364 |  |
| chain | ss_hot | settle_db | 0.0021 | 0.0021 | +0 |  |
| chain | ss_hot | sideband_dbc | 53.91 | 54.89 | +0.978 |  |
| chain | ss_hot | switch_source_v | 0.4192 | 0.4195 | +0.0003 |  |
| chain | ss_hot | switch_vth_v | 0.756 | 0.756 | +0 |  |
| chain | ss_hot | turn_on_v | 1.175 | 1.175 | +0.0003 |  |
| chain | ss_hot | vcas_start_ns | 106.4 | 106.4 | +0 |  |
| chain | ss_hot | vgm_start_ns | 99.82 | 100 | +0.179 |  |
| chain | ss_hot | wanted_dbm | -8.636 | -8.659 | -0.0222 | 0.05 |
| chain | tt | cim3_dbc | -57.34 | -56.85 | +0.481 | 1.5 |
| chain | tt | det_full_drift_mv | 0.1768 | 0.2156 | +0.0388 |  |
| chain | tt | det_full_v | 0.8877 | 0.8878 | +0.0001 |  |
| chain | tt | det_muted_drift_mv | 0.048 | 0.047 | -0.001 |  |
| chain | tt | det_muted_v | 0.6369 | 0.6368 | -0.0001 |  |
| chain | tt | det_step_mv | 250.8 | 251.1 | +0.236 | 2 |
| chain | tt | filter_i_mv | 121.8 | 121.8 | +0.0062 |  |
| chain | tt | filter_q_mv | 121.8 | 121.8 | +0.0063 |  |
| chain | tt | follower_gain_i | 0.9207 | 0.9207 | +0 |  |
| chain | tt | follower_gain_q | 0.9207 | 0.9207 | +0 |  |
| chain | tt | follower_i_mv | 112.2 | 112.2 | +0.0034 |  |
| chain | tt | follower_q_mv | 112.1 | 112.1 | +0.0038 |  |
| chain | tt | irr_dbc | 69.05 | 68.08 | -0.971 | 1 |
| chain | tt | lo_duty_on_pct | 23.05 | 22.98 | -0.0689 |  |
| chain | tt | lo_gap_on_deg | 6.999 | 7.252 | +0.253 | 1 |
| chain | tt | lo_leak_dbc | -74.58 | -74.5 | +0.0827 |  |
| chain | tt | lo_start_ns | 0.7675 | 0.7716 | +0.0041 |  |
| chain | tt | nbias_start_ns | 73.93 | 73.93 | +0 |  |
| chain | tt | power_mw | 39.1 | 39.13 | +0.0291 | 0.1 |
| chain | tt | rf_node_ratio | 0.7663 | 0.7664 | +0.0001 |  |
| chain | tt | rf_wanted_mv | 93.34 | 93.35 | +0.0166 |  |
| chain | tt | rfout_dc_mv | 0.0006 | 0.0457 | +0.0451 |  |
| chain | tt | settle_db | 0.0011 | 0.0011 | +0 |  |
| chain | tt | sideband_dbc | 57.34 | 56.85 | -0.481 |  |
| chain | tt | switch_source_v | 0.3677 | 0.3674 | -0.0003 |  |
| chain | tt | switch_vth_v | 0.7733 | 0.7732 | -0.0001 |  |
| chain | tt | turn_on_v | 1.141 | 1.141 | -0.0003 |  |
| chain | tt | vcas_start_ns | 102 | 102 | +0 |  |
| chain | tt | vgm_start_ns | 96.43 | 96.43 | +0 |  |
| chain | tt | wanted_dbm | -6.503 | -6.505 | -0.0021 | 0.05 |
| mismatch | ss_cold | gain_mismatch_pct | 0.472 | 0.4758 | +0.0038 | 0.02 |
| mismatch | ss_cold | irr_dbc | 52.46 | 52.39 | -0.0699 | 0.3 |
| mismatch | ss_cold | lo_leak_dbc | -267.2 | -251.5 | +15.7 |  |
| mismatch | ss_cold | offset_mv | 0 | 0 | +0 |  |
| mismatch | ss_cold | offset_mv.2 | 0 | 0 | +0 |  |
| mismatch | ss_cold | phase_error_deg | 0.0323 | 0.0323 | +0 |  |
| mismatch | ss_cold | skew_deg | 0.0821 | 0.0864 | +0.0043 | 0.02 |
| mismatch | ss_cold sample 1 | gain_mismatch_pct | 1.316 | 1.314 | -0.002 | 0.02 |
| mismatch | ss_cold sample 1 | irr_dbc | 43.57 | 43.58 | +0.0124 | 0.3 |
| mismatch | ss_cold sample 1 | lo_leak_dbc | -46.35 | -46.35 | +0 |  |
| mismatch | ss_cold sample 1 | offset_mv | 0.3933 | 0.3933 | +0 |  |
| mismatch | ss_cold sample 1 | offset_mv.2 | 0.3969 | 0.3969 | +0 |  |
| mismatch | ss_cold sample 1 | phase_error_deg | 0.0277 | 0.0289 | +0.0012 |  |
| mismatch | ss_cold sample 1 | skew_deg | 0.3487 | 0.351 | +0.0023 | 0.02 |
| mismatch | ss_cold sample 2 | gain_mismatch_pct | 0.0745 | 0.0695 | -0.005 | 0.02 |
| mismatch | ss_cold sample 2 | irr_dbc | 60.37 | 60.34 | -0.0267 | 0.3 |
| mismatch | ss_cold sample 2 | lo_leak_dbc | -58.88 | -58.88 | +0 |  |
| mismatch | ss_cold sample 2 | offset_mv | 0.0429 | 0.0429 | +0 |  |
| mismatch | ss_cold sample 2 | offset_mv.2 | 0.125 | 0.125 | +0 |  |
| mismatch | ss_cold sample 2 | phase_error_deg | -0.1012 | -0.1027 | -0.0015 |  |
| mismatch | ss_cold sample 2 | skew_deg | 0.0898 | 0.0838 | -0.006 | 0.02 |
| mismatch | ss_cold sample 3 | gain_mismatch_pct | 0.6745 | 0.6805 | +0.006 | 0.02 |
| mismatch | ss_cold sample 3 | irr_dbc | 49.38 | 49.31 | -0.0707 | 0.3 |
| mismatch | ss_cold sample 3 | lo_leak_dbc | -54.33 | -54.33 | +0 |  |
| mismatch | ss_cold sample 3 | offset_mv | 0.2085 | 0.2085 | +0 |  |
| mismatch | ss_cold sample 3 | offset_mv.2 | 0.0788 | 0.0788 | +0 |  |
| mismatch | ss_cold sample 3 | phase_error_deg | 0.0311 | 0.0274 | -0.0037 |  |
| mismatch | ss_cold sample 3 | skew_deg | 0.3045 | 0.3236 | +0.0191 | 0.02 |
| mismatch | ss_cold sample 4 | gain_mismatch_pct | 1.265 | 1.267 | +0.0015 | 0.02 |
| mismatch | ss_cold sample 4 | irr_dbc | 43.92 | 43.91 | -0.0097 | 0.3 |
| mismatch | ss_cold sample 4 | lo_leak_dbc | -53.3 | -53.3 | +0 |  |
| mismatch | ss_cold sample 4 | offset_mv | 0.2459 | 0.2459 | +0 |  |
| mismatch | ss_cold sample 4 | offset_mv.2 | 0.0503 | 0.0503 | +0 |  |
| mismatch | ss_cold sample 4 | phase_error_deg | 0.0287 | 0.0274 | -0.0013 |  |
| mismatch | ss_cold sample 4 | skew_deg | 0.3853 | 0.3932 | +0.0079 | 0.02 |
| mismatch | ss_cold sample 5 | gain_mismatch_pct | 0.355 | 0.3707 | +0.0157 | 0.02 |
| mismatch | ss_cold sample 5 | irr_dbc | 55 | 54.62 | -0.376 | 0.3, outside |
| mismatch | ss_cold sample 5 | lo_leak_dbc | -50.84 | -50.84 | +0 |  |
| mismatch | ss_cold sample 5 | offset_mv | 0.2489 | 0.2489 | +0 |  |
| mismatch | ss_cold sample 5 | offset_mv.2 | 0.2215 | 0.2215 | +0 |  |
| mismatch | ss_cold sample 5 | phase_error_deg | 0.0064 | 0.0058 | -0.0006 |  |
| mismatch | ss_cold sample 5 | skew_deg | 0.2239 | 0.2361 | +0.0122 | 0.02 |
| mismatch | ss_cold sample 6 | gain_mismatch_pct | 0.2871 | 0.2899 | +0.0028 | 0.02 |
| mismatch | ss_cold sample 6 | irr_dbc | 55.88 | 55.79 | -0.0882 | 0.3 |
| mismatch | ss_cold sample 6 | lo_leak_dbc | -47.7 | -47.7 | +0 |  |
| mismatch | ss_cold sample 6 | offset_mv | 0.4538 | 0.4538 | +0 |  |
| mismatch | ss_cold sample 6 | offset_mv.2 | 0.1501 | 0.1501 | +0 |  |
| mismatch | ss_cold sample 6 | phase_error_deg | 0.0825 | 0.0834 | +0.0009 |  |
| mismatch | ss_cold sample 6 | skew_deg | 0.0155 | 0.0156 | +0.0001 | 0.02 |
| mismatch | ss_cold sample 7 | gain_mismatch_pct | 1.697 | 1.694 | -0.0021 | 0.02 |
| mismatch | ss_cold sample 7 | irr_dbc | 41.32 | 41.33 | +0.0109 | 0.3 |
| mismatch | ss_cold sample 7 | lo_leak_dbc | -50.5 | -50.5 | +0 |  |
| mismatch | ss_cold sample 7 | offset_mv | 0.2883 | 0.2883 | +0 |  |
| mismatch | ss_cold sample 7 | offset_mv.2 | 0.192 | 0.192 | +0 |  |
| mismatch | ss_cold sample 7 | phase_error_deg | 0.0929 | 0.0923 | -0.0006 |  |
| mismatch | ss_cold sample 7 | skew_deg | 0.3755 | 0.3897 | +0.0142 | 0.02 |
| mismatch | ss_cold sample 8 | gain_mismatch_pct | 0.1158 | 0.1167 | +0.0009 | 0.02 |
| mismatch | ss_cold sample 8 | irr_dbc | 64.53 | 64.43 | -0.104 | 0.3 |
| mismatch | ss_cold sample 8 | lo_leak_dbc | -49.66 | -49.66 | +0 |  |
| mismatch | ss_cold sample 8 | offset_mv | 0.1587 | 0.1587 | +0 |  |
| mismatch | ss_cold sample 8 | offset_mv.2 | 0.3475 | 0.3475 | +0 |  |
| mismatch | ss_cold sample 8 | phase_error_deg | 0.0152 | 0.0165 | +0.0013 |  |
| mismatch | ss_cold sample 8 | skew_deg | 0.4045 | 0.419 | +0.0145 | 0.02 |
| mismatch | ss_cold sample 9 | gain_mismatch_pct | 0.1935 | 0.1929 | -0.0006 | 0.02 |
| mismatch | ss_cold sample 9 | irr_dbc | 57.24 | 57.06 | -0.183 | 0.3 |
| mismatch | ss_cold sample 9 | lo_leak_dbc | -52.75 | -52.75 | +0 |  |
| mismatch | ss_cold sample 9 | offset_mv | 0.1942 | 0.1942 | +0 |  |
| mismatch | ss_cold sample 9 | offset_mv.2 | 0.1838 | 0.1838 | +0 |  |
| mismatch | ss_cold sample 9 | phase_error_deg | 0.1117 | 0.1167 | +0.005 |  |
| mismatch | ss_cold sample 9 | skew_deg | 0.4409 | 0.4519 | +0.011 | 0.02 |
| mismatch | ss_cold sample 10 | gain_mismatch_pct | 1.887 | 1.894 | +0.0076 | 0.02 |
| mismatch | ss_cold sample 10 | irr_dbc | 40.41 | 40.38 | -0.0337 | 0.3 |
| mismatch | ss_cold sample 10 | lo_leak_dbc | -44.81 | -44.81 | +0 |  |
| mismatch | ss_cold sample 10 | offset_mv | 0.65 | 0.65 | +0 |  |
| mismatch | ss_cold sample 10 | offset_mv.2 | 0.1489 | 0.1489 | +0 |  |
| mismatch | ss_cold sample 10 | phase_error_deg | 0.0483 | 0.0449 | -0.0034 |  |
| mismatch | ss_cold sample 10 | skew_deg | 0.9098 | 0.9183 | +0.0085 | 0.02 |
| model | ss_hot | baseband_rolloff | 0.832 | 0.832 | +0 |  |
| model | ss_hot | chain_cim3_dbc | -53.91 | -55.16 | -1.25 | 1.5 |
| model | ss_hot | chain_wanted_dbm | -8.636 | -8.656 | -0.0199 | 0.05 |
| model | ss_hot | cim3_error_db | 3.105 | 3.943 | +0.837 |  |
| model | ss_hot | drain_cm_beat_ohm | 30.98 | 30.98 | +0 |  |
| model | ss_hot | drain_cm_double_ohm | 31.02 | 31.02 | +0 |  |
| model | ss_hot | follower_hd3_dbc | -91.48 | -91.48 | +0.0028 |  |
| model | ss_hot | gm_g1_ms | 31.35 | 31.35 | +0.0002 |  |
| model | ss_hot | gm_g2_ms_v | 26.53 | 26.53 | +0.003 |  |
| model | ss_hot | gm_g3_ms_v2 | -6.983 | -7.009 | -0.0256 |  |
| model | ss_hot | gm_g3_remix_ms_v2 | 6.78 | 6.781 | +0.0007 |  |
| model | ss_hot | gm_remix_ms_v | 40.2 | 40.2 | +0 |  |
| model | ss_hot | lo_offset_mv | 0 | 0 | +0 |  |
| model | ss_hot | model_cim3_curve_dbc | -68.99 | -69.02 | -0.0261 |  |
| model | ss_hot | model_cim3_dbc | -57.01 | -59.1 | -2.09 |  |
| model | ss_hot | model_cim3_static_dbc | -67.71 | -67.68 | +0.0279 |  |
| model | ss_hot | model_cim3_transconductor_dbc | -62.68 | -64.38 | -1.7 |  |
| model | ss_hot | model_lo_leak_dbc | -78.6 | -78.63 | -0.0295 |  |
| model | ss_hot | model_wanted_dbm | -8.842 | -8.843 | -0.0011 | 0.05 |
| model | ss_hot | path_hd3_dbc | -63.41 | -64.1 | -0.69 |  |
| model | ss_hot | rf_gain | 1.374 | 1.374 | +0 |  |
| model | ss_hot | rf_node_mv | 83.17 | 83.15 | -0.0108 |  |
| model | ss_hot | source_to_rf_node_i | 0.7057 | 0.7056 | -0.0001 |  |
| model | ss_hot | source_to_rf_node_q | 0.708 | 0.7079 | -8e-05 |  |
| model | ss_hot | wanted_error_db | 0.2054 | 0.1867 | -0.0187 |  |
| model | tt | baseband_rolloff | 0.8595 | 0.8595 | +0 |  |
| model | tt | chain_cim3_dbc | -57.33 | -56.94 | +0.392 | 1.5 |
| model | tt | chain_wanted_dbm | -6.503 | -6.505 | -0.0012 | 0.05 |
| model | tt | cim3_error_db | 1.823 | 4.89 | +3.07 |  |
| model | tt | drain_cm_beat_ohm | 27.23 | 27.23 | +0 |  |
| model | tt | drain_cm_double_ohm | 27.32 | 27.32 | +0 |  |
| model | tt | follower_hd3_dbc | -88.26 | -88.28 | -0.0167 |  |
| model | tt | gm_g1_ms | 33.51 | 33.51 | -0.0001 |  |
| model | tt | gm_g2_ms_v | 29.34 | 29.34 | -0.0029 |  |
| model | tt | gm_g3_ms_v2 | 1.834 | 1.842 | +0.0075 |  |
| model | tt | gm_g3_remix_ms_v2 | 11 | 11 | -0.0012 |  |
| model | tt | gm_remix_ms_v | 49.32 | 49.32 | -0.0002 |  |
| model | tt | lo_offset_mv | 0 | 0 | +0 |  |
| model | tt | model_cim3_curve_dbc | -79.2 | -79.2 | +0.0027 |  |
| model | tt | model_cim3_dbc | -59.16 | -61.83 | -2.67 |  |
| model | tt | model_cim3_static_dbc | -76.32 | -82.38 | -6.06 |  |
| model | tt | model_cim3_transconductor_dbc | -64.82 | -66.78 | -1.95 |  |
| model | tt | model_lo_leak_dbc | -76.74 | -76.64 | +0.101 |  |
| model | tt | model_wanted_dbm | -6.639 | -6.64 | -0.0009 | 0.05 |
| model | tt | path_hd3_dbc | -65.55 | -68.56 | -3.01 |  |
| model | tt | rf_gain | 1.612 | 1.612 | +0 |  |
| model | tt | rf_node_mv | 91.33 | 91.32 | -0.0094 |  |
| model | tt | source_to_rf_node_i | 0.7499 | 0.7498 | -7e-05 |  |
| model | tt | source_to_rf_node_q | 0.7529 | 0.7528 | -9e-05 |  |
| model | tt | wanted_error_db | 0.1355 | 0.1352 | -0.0003 |  |

## LO blocks

Only the rows' figures and the ones beside them are kept here (gap, width mismatch, skew, start,
supply current, and lo_clock's four figures); the table from the same runs holds every measure.

| Bench | Corner | Figure | Reference step control | CI step control | Change | Tolerance |
|---|---|---|---|---|---|---|
| lo_block | ff_cold_hv | idd_ma | 5.015 | 5.02 | +0.00508 |  |
| lo_block | ff_cold_hv | lo_gap_on_deg | 2.291 | 2.326 | +0.0353 | 1 |
| lo_block | ff_cold_hv | lo_skew_deg | -0.02016 | -0.01743 | +0.00273 |  |
| lo_block | ff_cold_hv | lo_start_ns | 0.6299 | 0.6302 | +0.00031 |  |
| lo_block | ff_cold_hv | lo_width_mismatch_pct | 0.0009418 | 0.000471 | -0.000471 |  |
| lo_block | ff_hot | idd_ma | 5.349 | 5.355 | +0.00522 |  |
| lo_block | ff_hot | lo_gap_on_deg | 2.092 | 2.112 | +0.0202 | 1 |
| lo_block | ff_hot | lo_skew_deg | -0.02877 | -0.02898 | -0.00021 |  |
| lo_block | ff_hot | lo_start_ns | 0.6798 | 0.6801 | +0.000275 |  |
| lo_block | ff_hot | lo_width_mismatch_pct | 0.0004732 | 3.202e-13 | -0.000473 |  |
| lo_block | ff_hot_lv | idd_ma | 4.141 | 4.14 | -0.00105 |  |
| lo_block | ff_hot_lv | lo_gap_on_deg | 8.573 | 8.586 | +0.0126 | 1 |
| lo_block | ff_hot_lv | lo_skew_deg | -0.06321 | -0.06279 | +0.00042 |  |
| lo_block | ff_hot_lv | lo_start_ns | 0.7721 | 0.7723 | +0.0002 |  |
| lo_block | ff_hot_lv | lo_width_mismatch_pct | 0.0004884 | 0.001467 | +0.000979 |  |
| lo_block | fs_cold_hv | idd_ma | 4.991 | 4.995 | +0.00435 |  |
| lo_block | fs_cold_hv | lo_gap_on_deg | 3.573 | 3.594 | +0.0202 | 1 |
| lo_block | fs_cold_hv | lo_skew_deg | -0.03381 | -0.03528 | -0.00147 |  |
| lo_block | fs_cold_hv | lo_start_ns | 0.6807 | 0.6809 | +0.000196 |  |
| lo_block | fs_cold_hv | lo_width_mismatch_pct | 0.0004731 | 0.0004737 | +5.61e-07 |  |
| lo_block | fs_cold_lv | idd_ma | 3.933 | 3.933 | +4e-05 |  |
| lo_block | fs_cold_lv | lo_gap_on_deg | 11.89 | 11.95 | +0.0554 | 1 |
| lo_block | fs_cold_lv | lo_skew_deg | -0.08064 | -0.07854 | +0.0021 |  |
| lo_block | fs_cold_lv | lo_start_ns | 0.8051 | 0.8052 | +5.4e-05 |  |
| lo_block | fs_cold_lv | lo_width_mismatch_pct | 0.0009928 | 0.001489 | +0.000497 |  |
| lo_block | fs_hot_hv | idd_ma | 5.266 | 5.27 | +0.00356 |  |
| lo_block | fs_hot_hv | lo_gap_on_deg | 2.218 | 2.218 | +0 | 1 |
| lo_block | fs_hot_hv | lo_skew_deg | -0.04158 | -0.04326 | -0.00168 |  |
| lo_block | fs_hot_hv | lo_start_ns | 0.7114 | 0.7117 | +0.00026 |  |
| lo_block | fs_hot_hv | lo_width_mismatch_pct | 0.0009403 | 0.0009404 | +7.9e-08 |  |
| lo_block | fs_hot_lv | idd_ma | 4.111 | 4.112 | +0.00107 |  |
| lo_block | fs_hot_lv | lo_gap_on_deg | 9.44 | 9.478 | +0.0378 | 1 |
| lo_block | fs_hot_lv | lo_skew_deg | -0.08169 | -0.08232 | -0.00063 |  |
| lo_block | fs_hot_lv | lo_start_ns | 0.8246 | 0.8247 | +0.00013 |  |
| lo_block | fs_hot_lv | lo_width_mismatch_pct | 0.0009745 | 1.646e-13 | -0.000975 |  |
| lo_block | sf_cold_hv | idd_ma | 4.931 | 4.935 | +0.00338 |  |
| lo_block | sf_cold_hv | lo_gap_on_deg | 4.496 | 4.511 | +0.0151 | 1 |
| lo_block | sf_cold_hv | lo_skew_deg | -0.03234 | -0.03339 | -0.00105 |  |
| lo_block | sf_cold_hv | lo_start_ns | 0.6913 | 0.6915 | +0.000155 |  |
| lo_block | sf_cold_hv | lo_width_mismatch_pct | 0.0004824 | 0.0004826 | +1.77e-07 |  |
| lo_block | sf_cold_lv | idd_ma | 3.923 | 3.924 | +0.00077 |  |
| lo_block | sf_cold_lv | lo_gap_on_deg | 17.08 | 17.1 | +0.0226 | 1 |
| lo_block | sf_cold_lv | lo_skew_deg | -0.07539 | -0.07623 | -0.00084 |  |
| lo_block | sf_cold_lv | lo_start_ns | 0.8341 | 0.8342 | +4.1e-05 |  |
| lo_block | sf_cold_lv | lo_width_mismatch_pct | 0.000532 | 0.0005322 | +1.59e-07 |  |
| lo_block | sf_hot_hv | idd_ma | 5.166 | 5.17 | +0.00366 |  |
| lo_block | sf_hot_hv | lo_gap_on_deg | 2.412 | 2.414 | +0.00252 | 1 |
| lo_block | sf_hot_hv | lo_skew_deg | -0.03255 | -0.03192 | +0.00063 |  |
| lo_block | sf_hot_hv | lo_start_ns | 0.7138 | 0.714 | +0.000193 |  |
| lo_block | sf_hot_hv | lo_width_mismatch_pct | 0.0004757 | 0.0009517 | +0.000476 |  |
| lo_block | sf_hot_lv | idd_ma | 4.042 | 4.043 | +0.00129 |  |
| lo_block | sf_hot_lv | lo_gap_on_deg | 10.15 | 10.16 | +0.0101 | 1 |
| lo_block | sf_hot_lv | lo_skew_deg | -0.07392 | -0.07602 | -0.0021 |  |
| lo_block | sf_hot_lv | lo_start_ns | 0.8306 | 0.8308 | +0.000135 |  |
| lo_block | sf_hot_lv | lo_width_mismatch_pct | 0.0009972 | 3.375e-13 | -0.000997 |  |
| lo_block | ss_cold | idd_ma | 3.899 | 3.9 | +0.00031 |  |
| lo_block | ss_cold | lo_gap_on_deg | 18.11 | 18.14 | +0.0303 | 1 |
| lo_block | ss_cold | lo_skew_deg | -0.09198 | -0.08988 | +0.0021 |  |
| lo_block | ss_cold | lo_start_ns | 0.8974 | 0.8974 | +3.6e-05 |  |
| lo_block | ss_cold | lo_width_mismatch_pct | 3.402e-13 | 0 | -3.4e-13 |  |
| lo_block | ss_cold_hv | idd_ma | 4.921 | 4.92 | -0.0006 |  |
| lo_block | ss_cold_hv | lo_gap_on_deg | 5.494 | 5.516 | +0.0227 | 1 |
| lo_block | ss_cold_hv | lo_skew_deg | -0.04767 | -0.04389 | +0.00378 |  |
| lo_block | ss_cold_hv | lo_start_ns | 0.7293 | 0.7293 | +6.5e-05 |  |
| lo_block | ss_cold_hv | lo_width_mismatch_pct | 0.0009661 | 0.00145 | +0.000483 |  |
| lo_block | ss_hot | idd_ma | 4.025 | 4.026 | +0.00105 |  |
| lo_block | ss_hot | lo_gap_on_deg | 12.02 | 12.05 | +0.0328 | 1 |
| lo_block | ss_hot | lo_skew_deg | -0.09408 | -0.09492 | -0.00084 |  |
| lo_block | ss_hot | lo_start_ns | 0.8949 | 0.895 | +4.4e-05 |  |
| lo_block | ss_hot | lo_width_mismatch_pct | 0.001003 | 0.001003 | +3e-07 |  |
| lo_block | tt | idd_ma | 4.506 | 4.503 | -0.00324 |  |
| lo_block | tt | lo_gap_on_deg | 6.33 | 6.358 | +0.0277 | 1 |
| lo_block | tt | lo_skew_deg | -0.05523 | -0.05775 | -0.00252 |  |
| lo_block | tt | lo_start_ns | 0.746 | 0.7462 | +0.000192 |  |
| lo_block | tt | lo_width_mismatch_pct | 0.0009659 | 0.000966 | +1.4e-07 |  |
| lo_clock | ff_hot | lo_clock_absent_crossings | 0 | 0 | +0 |  |
| lo_clock | ff_hot | lo_clock_overlap_ps | 0 | 0 | +0 |  |
| lo_clock | ff_hot | lo_clock_start_periods | 2.202 | 2.209 | +0.0071 |  |
| lo_clock | ff_hot | lo_clock_stop_settle_ns | 0.4057 | 0.408 | +0.0023 |  |
| lo_clock | ss_cold | lo_clock_absent_crossings | 0 | 0 | +0 |  |
| lo_clock | ss_cold | lo_clock_overlap_ps | 0 | 0 | +0 |  |
| lo_clock | ss_cold | lo_clock_start_periods | 3.505 | 3.505 | -0.0009 |  |
| lo_clock | ss_cold | lo_clock_stop_settle_ns | 0.6683 | 0.668 | -0.0003 |  |
| lo_clock | tt | lo_clock_absent_crossings | 0 | 0 | +0 |  |
| lo_clock | tt | lo_clock_overlap_ps | 0 | 0 | +0 |  |
| lo_clock | tt | lo_clock_start_periods | 2.795 | 2.8 | +0.0048 |  |
| lo_clock | tt | lo_clock_stop_settle_ns | 0.4686 | 0.4684 | -0.0002 |  |

## DC test

| Bench | Corner | Figure | Reference step control | CI step control | Change | Tolerance |
|---|---|---|---|---|---|---|
| dctest | ff_hot | diff_i_mv | 97.33 | 97.34 | +0.0016 |  |
| dctest | ff_hot | diff_q_mv | -58.4 | -58.41 | -0.0025 |  |
| dctest | ff_hot | drift_max_mv | 0.5415 | 0.537 | -0.0045 |  |
| dctest | ff_hot | failures | 0 | 0 | +0 |  |
| dctest | ff_hot | hold_min_ns | 160 | 160 | +0.0004 |  |
| dctest | ff_hot | level_max_v | 0.3595 | 0.3595 | +0 |  |
| dctest | ff_hot | level_min_v | 0.3108 | 0.3108 | +0 |  |
| dctest | ff_hot | off_drop_mv | 80.65 | 80.65 | +0.0002 |  |
| dctest | ff_hot_rhigh | diff_i_mv | 97.46 | 97.46 | +0.0013 |  |
| dctest | ff_hot_rhigh | diff_q_mv | -58.47 | -58.47 | +0.0014 |  |
| dctest | ff_hot_rhigh | drift_max_mv | 0.8429 | 0.8334 | -0.0095 |  |
| dctest | ff_hot_rhigh | failures | 0 | 0 | +0 |  |
| dctest | ff_hot_rhigh | hold_min_ns | 160 | 160 | +0.0002 |  |
| dctest | ff_hot_rhigh | level_max_v | 0.4665 | 0.4665 | +0 |  |
| dctest | ff_hot_rhigh | level_min_v | 0.4178 | 0.4178 | +0 |  |
| dctest | ff_hot_rhigh | off_drop_mv | 64.67 | 64.67 | -0.0001 |  |
| dctest | ss_cold | diff_i_mv | 94.09 | 94.09 | -0.0002 |  |
| dctest | ss_cold | diff_q_mv | -56.46 | -56.46 | +0.0014 |  |
| dctest | ss_cold | drift_max_mv | 0.8315 | 0.8262 | -0.0053 |  |
| dctest | ss_cold | failures | 0 | 0 | +0 |  |
| dctest | ss_cold | hold_min_ns | 160 | 160 | -0.0006 |  |
| dctest | ss_cold | level_max_v | 0.3861 | 0.3861 | +0 |  |
| dctest | ss_cold | level_min_v | 0.339 | 0.339 | +0 |  |
| dctest | ss_cold | off_drop_mv | 62.88 | 62.88 | -0.0006 |  |
| dctest | ss_cold_rlow | diff_i_mv | 95.52 | 95.52 | +0 |  |
| dctest | ss_cold_rlow | diff_q_mv | -57.32 | -57.32 | +0.001 |  |
| dctest | ss_cold_rlow | drift_max_mv | 0.4811 | 0.4792 | -0.0019 |  |
| dctest | ss_cold_rlow | failures | 0 | 0 | +0 |  |
| dctest | ss_cold_rlow | hold_min_ns | 160 | 160 | -0.0002 |  |
| dctest | ss_cold_rlow | level_max_v | 0.2995 | 0.2995 | +0 |  |
| dctest | ss_cold_rlow | level_min_v | 0.2517 | 0.2517 | +0 |  |
| dctest | ss_cold_rlow | off_drop_mv | 80.06 | 80.07 | +0.0007 |  |
| dctest | ss_hot | diff_i_mv | 92.6 | 92.6 | +0.0001 |  |
| dctest | ss_hot | diff_q_mv | -55.57 | -55.57 | +0.0006 |  |
| dctest | ss_hot | drift_max_mv | 1.007 | 1.003 | -0.0037 |  |
| dctest | ss_hot | failures | 0 | 0 | +0 |  |
| dctest | ss_hot | hold_min_ns | 160 | 160 | +0.0006 |  |
| dctest | ss_hot | level_max_v | 0.418 | 0.418 | +0 |  |
| dctest | ss_hot | level_min_v | 0.3717 | 0.3717 | +0 |  |
| dctest | ss_hot | off_drop_mv | 62.24 | 62.24 | -0.0047 |  |
| dctest | ss_hot_rlow | diff_i_mv | 94.48 | 94.48 | +0.0003 |  |
| dctest | ss_hot_rlow | diff_q_mv | -56.69 | -56.69 | +0.0006 |  |
| dctest | ss_hot_rlow | drift_max_mv | 0.632 | 0.6277 | -0.0043 |  |
| dctest | ss_hot_rlow | failures | 0 | 0 | +0 |  |
| dctest | ss_hot_rlow | hold_min_ns | 160 | 160 | +0.0032 |  |
| dctest | ss_hot_rlow | level_max_v | 0.3237 | 0.3237 | +0 |  |
| dctest | ss_hot_rlow | level_min_v | 0.2765 | 0.2765 | +0 |  |
| dctest | ss_hot_rlow | off_drop_mv | 79.55 | 79.55 | -0.0049 |  |
| dctest | tt | diff_i_mv | 96.83 | 96.83 | +0.0004 |  |
| dctest | tt | diff_q_mv | -58.1 | -58.1 | +0.0003 |  |
| dctest | tt | drift_max_mv | 0.6409 | 0.6368 | -0.0041 |  |
| dctest | tt | failures | 0 | 0 | +0 |  |
| dctest | tt | hold_min_ns | 160 | 160 | +0.0017 |  |
| dctest | tt | level_max_v | 0.3797 | 0.3797 | +0 |  |
| dctest | tt | level_min_v | 0.3313 | 0.3313 | +0 |  |
| dctest | tt | off_drop_mv | 71.35 | 71.35 | +0.0003 |  |
| dctest | tt_rhigh | diff_i_mv | 96.64 | 96.64 | +0.0007 |  |
| dctest | tt_rhigh | diff_q_mv | -57.99 | -57.98 | +0.0011 |  |
| dctest | tt_rhigh | drift_max_mv | 0.7705 | 0.7679 | -0.0026 |  |
| dctest | tt_rhigh | failures | 0 | 0 | +0 |  |
| dctest | tt_rhigh | hold_min_ns | 160 | 160 | -0.0009 |  |
| dctest | tt_rhigh | level_max_v | 0.4264 | 0.4264 | +0 |  |
| dctest | tt_rhigh | level_min_v | 0.3781 | 0.3781 | +0 |  |
| dctest | tt_rhigh | off_drop_mv | 64.23 | 64.23 | -0.0018 |  |
| dctest | tt_rlow | diff_i_mv | 96.87 | 96.87 | +0.0005 |  |
| dctest | tt_rlow | diff_q_mv | -58.12 | -58.13 | -0.0073 |  |
| dctest | tt_rlow | drift_max_mv | 0.4652 | 0.4649 | -0.0003 |  |
| dctest | tt_rlow | failures | 0 | 0 | +0 |  |
| dctest | tt_rlow | hold_min_ns | 160 | 160 | +0.0017 |  |
| dctest | tt_rlow | level_max_v | 0.3293 | 0.3293 | +0 |  |
| dctest | tt_rlow | level_min_v | 0.2808 | 0.2808 | +0 |  |
| dctest | tt_rlow | off_drop_mv | 80.8 | 80.8 | +0.0005 |  |

## Mid band

The mid band's benches were set against finer runs of the same decks before the CI run of
b2851f7, on the same cells (schematic mid-band cells, the drawn followers and low-band switches
extracted). These runs were made with `signoff sim` one at a time from the command line, not by
`make accuracy`, and the machine was shared while they ran.

The mid chain at tt, its reference setting (5 ps cap, default trtol, sparse solver) against CI's
(20 ps cap on KLU, default trtol), and the low band's setting (20 ps cap, trtol 20, KLU), which
the mid chain does not use:

| Figure | 5 ps cap | CI (20 ps, trtol 7, KLU) | 20 ps, trtol 20, KLU | Tolerance |
|---|---|---|---|---|
| Image rejection (dBc) | 60.62 | 60.48 | 39.31 | 1 |
| Wanted sideband (dBm) | -6.416 | -6.438 | -6.422 | 0.05 |
| Counter-IM3 (dBc) | -45.72 | -45.55 | -46.00 | 1.5 |
| Detector step (mV) | 416.75 | 417.88 | 421.40 | 2 |
| LO gap at the switch turn-on (deg) | 9.07 | 8.37 | 7.92 | 1 |
| Supply power (mW) | 39.416 | 39.422 | 39.476 | 0.1 |
| Timepoints | 106,583 | 42,050 | 26,698 | |
| CPU (s), machine shared | 1843 | about 760 | 551 | |

A 10 ps cap on KLU at trtol 20 and at trtol 7 also held every tolerance (60.05 and 60.37 dBc)
at 53,297 and 56,395 timepoints. At trtol 20 the mid LO's I pulses came out 1.4 deg wider than its Q
pulses and 0.9 deg off quadrature, which sets the 39 dBc there. The band-change bench still runs
at the low band's setting and has no record of its own (signoff/pending).

The tolerances above were shown at tt on one extraction, with its capacitors in the order that
Magic happened to write. At ss_hot the order alone moves the mid chain's figures at CI's step
control, and the reference setting does not move. Six orders of one extraction of c5e53eb (Magic's
own and five others, the first of them the order that fold.py writes since cb29e9c) and two orders
at the reference setting, each run with `signoff sim signoff/recqmod.toml chain_mid --corner
ss_hot` on a shared machine:

| Figure at ss_hot | CI step control, six orders | Reference setting, two orders |
|---|---|---|
| Image rejection (dBc) | 47.42 to 59.09 | 60.69 in both |
| Counter-IM3 (dBc) | -43.13 to -45.86 | -46.23 in both |
| Wanted sideband (dBm) | -9.061 to -8.900 | -9.006 in both |
| LO leakage (dBc) | -50.46 to -61.65 | -61.88 in both |
| Detector full-scale level (V) | 0.9610 to 0.9702 | 0.9627 in both |
| Detector drift in the full-scale reading (mV) | 0.35 to 4.81 | 0.29 in both |
| LO gap at the switch turn-on (deg) | 14.05 to 14.75 | 18.58 in both |
| CPU of one run (s) | 680 in Magic's order, one other run beside it | 1958 and 1965, about ten runs on 8 cores |

At CI's step control the mid LO's gap at the switch turn-on reads about 4 deg under the reference
in every order, past the 1 deg tolerance, and image rejection and the detector drift land anywhere
in their spread. The low chain at ss_hot read the same figures to the printed digits in two of
these orders. Since cb29e9c every extraction gives the same netlist, so CI repeats one draw from
this spread (signoff/pending, mid_chain_step_scatter).

The mid path-gain runs of the mismatch bench, CI's 4 ps cap on KLU against a 2 ps cap on the
sparse solver, two samples at tt (with mismatch):

| Sample | Skew (deg) | Gain mismatch (%) | Phase error (deg) | Image rejection (dBc) | CPU (s) |
|---|---|---|---|---|---|
| 1, 2 ps / 4 ps | 0.0446 / 0.0446 | 0.2582 / 0.2609 | 0.5233 / 0.5284 | 46.48 / 46.39 | 354 / 201 |
| 2, 2 ps / 4 ps | 0.3660 / 0.3555 | 0.5148 / 0.5118 | -0.7377 / -0.7403 | 43.18 / 43.16 | 328 / 180 |

Sample 2 moves its skew by 0.011 deg and its gain mismatch by 0.003 points, within the 0.02
tolerances, and both samples hold image rejection within 0.09 dB. An 8 ps cap, against the 4 ps
cap, moved four samples at ss_cold by up to 0.15 deg of skew, 0.09 points of gain mismatch and
2.2 dB of image rejection, so the cap stays at 4 ps.
