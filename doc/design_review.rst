Design review
=============

The plan was reviewed against the specification before design work, by reading and hand
calculation. Each finding below has its failing case, the fix now in the design, and the test or
run that covers it. A second reading of the plan added cases S1 and S2. The first cut was then
reviewed from its netlists, benches and sign-off waveforms (R1 to R6), and the plan for the drawn
core and the logic from the kit's Magic files and the landed netlists (R7 to R11). No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The 3 kohm source put inside the IP and driven from 50 ohm leaves the filter with 6 kohm
       in front: -10.95 dBm at tt and about -148 dBc/Hz.
     - Blocks wanted_power, output_noise
     - The benches drive each input side through 3 kohm. The on-chip filter is 0.5 kohm of
       res_high_po and 6.9 pF of MIM a side, so the corner with the source is 6.6 MHz.
     - chain, noise and model benches (stimulus in benches/chain.sp and benches/harness.py);
       tests/test_model.py::test_filter_corner_includes_the_source
   * - DR2
     - The noise budget booked the transconductor and the followers without deriving them, and a
       4 MHz filter corner gives -149.4 dBc/Hz.
     - Blocks output_noise
     - Every noise line derived from its formula, gm about 55 mS a side with 7 ohm degeneration,
       12 ohm switches, followers in deep n-well, filter corner kept at 6.6 MHz.
     - noise bench, which prints each contributor group
   * - DR3
     - Taken 31 MHz from the wanted tone, the lower point sits 25.5 MHz from f_LO, where the
       filter passes 1.6 dB more noise.
     - Blocks output_noise
     - The offset is taken from f_LO, the channel centre. Both f_LO - 31 MHz and f_LO + 31 MHz
       are evaluated and the worse is reported.
     - noise bench; tests/test_model.py::test_noise_sides_of_an_asymmetric_spectrum and
       test_noise_takes_the_worse_side_in_either_order
   * - DR4
     - At ss_hot the filter, the transconductor and the tank each lose power, -9.7 to -10.7 dBm
       against a plan of -9.
     - Blocks wanted_power
     - Typical target -6 dBm, deep n-well followers, loaded tank Q of 3 or less, only the
       on-chip 0.5 kohm moves with the resistor corner.
     - chain bench at ss_hot; model bench breakdown
   * - DR5
     - A late Q edge widens the I pulses and narrows the Q pulses while the centres stay 90 deg
       apart, so skew is an I/Q gain error that a phase-only model misses.
     - False pass on mismatch rows
     - The mismatch bench reads the skew from the four pulse widths and takes each path's gain
       and phase from the RF-node fundamental (see S1).
     - mismatch bench; tests/test_model.py::test_skew_is_a_gain_error_not_a_phase_error,
       tests/test_lo.py::test_a_skew_shows_in_the_widths
   * - DR6
     - An op of the whole netlist with a static clock leaves the divider metastable and a random
       set of LO phases on, which ties the I followers together and hides their offset.
     - False pass on mismatch rows
     - The op and ac run with RSTB and LOEN low. The bench fails unless every LO node is under
       50 mV, and offsets are read at the follower outputs.
     - mismatch bench (model.lo.check_lo_off); tests/test_harness.py::
       test_op_file_with_an_lo_node_high_fails and tests/test_lo.py
   * - DR7
     - If STEP rests at the slave-transparent level when RSTB rises, Q copies I and every held
       state is a quarter late.
     - Wastes the test mode
     - The master latch is transparent while the divider clock is low, and STEP rests low. The
       sequencer's step output resets low.
     - lo_block bench (test-mode run from reset); the sequencer bench's late-release case
       (benches/sequencer_tb.sv) and the fault sequencer_step_rest_high; the dctest bench, which
       runs the RTL from reset through the RSTB release on the transistor divider
   * - DR8
     - Pairs sized with Avt = 3.4 mV um reach 2.07 mV at 3 sigma, because the kit scales the
       coefficient with geometry.
     - Blocks follower_offset, mismatch_lo_leakage
     - Followers and sinks at L = 0.5 um, sized from the scaled coefficient.
     - mismatch rows follower_offset and mismatch_lo_leakage
   * - DR9
     - The wanted-power model left out the RC filter, whose gain at the tone moves by 1.9 dB
       over the corners.
     - Fails model_agreement
     - The model takes the filter and follower gain at the tone from the op and ac run.
     - model bench at every corner; tests/test_model.py::test_wanted_amplitude_counts_the_filter
   * - DR10
     - A lattice balun straight on the tank shorts VDD to the load, about 82 mA.
     - Power and operating point
     - MIM DC blocks between the tank and the balun.
     - chain bench (power_mw, and rfout_dc_mv from the DC bin of RFOUT)
   * - DR11
     - An LTE peak needs 3.3 mA a side against a 3.2 mA bias, and the follower sink nearly runs
       out of headroom at ff_hot.
     - Product clips, no row fails
     - The LTE condition and the sink headroom are design rules of gm_cascode and follower_quad.
       For a square-law pair the cut-off is at Vov_eff (1 + gm Rs / 2), a little under the
       plan's form, which still leaves about 135 mV against a 91 mV gate peak at tt.
     - bb_block and rf_block benches (headroom figures); make lte, the LTE-like record through
       the model (doc/lte_record.md). It showed the nfet_01v8 cascodes at 2.28 V at ff_hot, so
       they are now thick-oxide devices (2.30 V against a 5 V gate and 10.5 V drain rating). The
       sink reaches its Vdsat at the deepest trough at ff_hot, which stays in signoff/pending
   * - S1
     - At ss_cold the switches turn on near 1.05 V, above mid-supply, so the RF node holds the
       previous phase through the gap. Late LO90 and LO270 buffers then shift the real windows
       (turn-on to turn-on) without changing the gate pulse widths, and a sample at 4.7% gain
       error reads 3.3%.
     - False pass on iq_gain_mismatch
     - The mismatch and model benches put a differential DC on I, then on Q, in the LO
       transient, and take each path's gain and phase from the f_LO fundamental of RFP - RFN.
     - mismatch and model benches (benches/pathgain.py); tests/test_harness.py::
       test_fundamental_known_answer and test_path_errors_gain_and_phase. The case held: in the
       30 samples of the sign-off run at ss_cold the gate pulse widths give a worst gain
       mismatch of 1.96% where the RF node gives 2.66%, and single samples differ by up to 1.25
       points
   * - S2
     - A sequencer that resets test, rstb and loen to 0 and waits for start holds the divider in
       reset and every LO phase off in normal use, and no planned row sees it.
     - Holds the transmitter off
     - Reset, idle and done outputs are TEST = 0, RSTB = 1, LOEN = 1 with STEP at rest. The
       sequencer bench must check them after reset without a start and again after done.
     - sequencer bench (rest outputs after a reset without a start and after done), row
       sequencer_bench; the dctest bench reads them again after done

Review of the first cut and of the drawn core
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise lines assumed a long-channel gamma. In the kit's models the followers and the
       transconductor pair show channel noise near 4kT x 2 gm, so the estimate reads -147.7 dBc/Hz
       against -150.
     - Blocks output_noise
     - None that meets the row. The four levers were run as attempts 6 to 9 at tt (a 10 pF
       low-pass at the follower outputs, sinks at 24 ohm, a 0.125 kohm filter resistor, smaller
       LO drivers); the best, three together on the schematic, reached -148.55 dBc/Hz, and the
       smaller LO drivers close the LO gap at ff_hot. The sources, filter and followers alone sum
       to -148.95 dBc/Hz, so the row is out of reach at 1.8 V and 40 mW and stays in
       signoff/pending (doc/output_noise.md).
     - noise bench, which prints each contributor group and the fold over the odd LO harmonics
       as a cross-check (-151.41 against -151.52 dBc/Hz held for the followers on the extracted
       core); tests/test_fold_noise.py (white density gives the held level, a density with
       nothing above f_LO gives the fundamental alone)
   * - R2
     - The schematic gave -9.53 dBm at ss_hot against -10 dBm, 0.47 dB of margin before drawing.
     - Blocks wanted_power
     - Filter corner near 9.4 MHz with 0.25 kohm of res_high_po and 49.5 um MIM capacitors a side.
       The noise estimate at tt went from -147.73 to -147.79 dBc/Hz.
     - chain at ss_hot on the extracted core
   * - R3
     - The chain's window was not settled at ss_cold. The bias came up after the muted detector
       reading, the RF-node step reached the transconductor gates, and the LO bin there read -41
       dBc where the settled circuit gives -76 dBc.
     - False figures for function, image rejection and counter-IM3
     - The pMOS reference runs at 60 uA from small IREF mirror devices, a weak-inverter start-up
       pulls NBIAS up to about 0.1 V short of its final level, and the gate-bias resistors are
       1.16 kohm (19 ns).
     - chain rows window_settled (settle_db at most 0.05 dB, every corner)
   * - R4
     - Extracted fingers merged with m, or left as copies, give a follower offset sigma ten times
       too large or a thousand more devices.
     - False pass or fail of the mismatch rows
     - The drawn cells sign off on a folded extraction, one instance per schematic device with the
       total w and nf, so each device keeps one mismatch draw.
     - layout/fold.py, which fails on any m or on a count, w, nf or l that differs from the
       schematic; tests/test_fold.py; the mismatch bench on the extracted core
   * - R5
     - Blocks may fail between the locked corners (the LO gap rests on the nMOS and pMOS edge
       balance, and the follower DC on res_high_po against the transistor corner).
     - Blocks may fail at crossed corners
     - Each block bench was run once at the crossed corners that the ranges allow.
     - make crossed, recorded in doc/crossed_corners.md
   * - R6
     - The transconductor bias loop had no start-up or stability figure, so a slow start would
       only show as a weak tone.
     - Start-up and stability not shown
     - The chain prints the start-up of NBIAS, VGM and VCAS, and a block bench steps IREF.
     - chain rows nbias_startup, vgm_startup and vcas_startup (at most 150 ns, every corner);
       bias_block bench
   * - R7
     - Magic extracts no p-well to deep n-well diode, and the kit draws res_high_po only in five
       widths, so LVS would fail and every bench line naming the diodes would void the run.
     - Blocks LVS and every bench on the extracted core
     - The diodes moved to the top level, sized from the drawn wells (1034.55 um2 and 219.4 um a
       follower), beside Magic's linear overlap of 124 fF, because the kit's junction (321 fF at
       tt) is the closer of the two. Each sink degeneration is 17 strips of 5.73 um.
     - LVS of signoff/follower_quad.toml; the chain, model, noise and mismatch benches on the
       extracted core
   * - R8
     - Magic's extraction leaves about 950 finger devices in the core, near 30 minutes a chain.
     - Wastes the stage
     - The folded extraction has the schematic's 84 devices and keeps every extracted capacitor.
     - A chain run on the extracted core takes about 5.5 minutes at tt, against 5 on the
       schematic
   * - R9
     - A 20% sigma test of the extraction fails about one time in three with equal sigmas.
     - False fail, permanent with fixed seeds
     - The extracted netlist's form is checked directly (instance count, w, nf, l, no m).
     - layout/fold.py at build time; tests/test_fold.py
   * - R10
     - A fault patched into a drawn cell's schematic moves no figure, because the benches simulate
       the extraction.
     - Wastes the planted faults
     - Circuit faults sit in lo_gate and power_det, which stay schematic. The layout fault
       exchanges the LO90 pair's follower outputs in layout/mixer_switches.tcl. The DC test's
       open switch and weak follower are patches to layout/*.tcl, and each also drops the cell's
       extracted key in the copy, because signoff rejects a folded netlist that differs from the
       schematic.
     - [[fault]] entries in signoff/recqmod.toml (lo_width_mismatch, detector_step_block,
       dc_test twice) and signoff/mixer_switches.toml (LVS)
   * - R11
     - A weak follower reads inside a single-ended window at the test bus.
     - False pass of the DC test
     - The DC test reads each pair differentially across opposite held states, against 95 mV
       and -57 mV within 5 mV for a 50 mV and a 30 mV differential DC. Each state is held 160 ns
       with 10 uA on each ATB pin.
     - dctest bench, row dc_test at the four corners (differences 92.6 to 97.3 mV on I); faults
       dctest_weak_follower and dctest_open_switch


Review of the built specification
---------------------------------

The built design was read and run again at tt, ss_hot, ss_cold and the crossings, looking for
figures that do not mean what they say. Rows R12 to R25 keep what was found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The chain loaded VDET with 10 pF and read the muted level at 80 to 100 ns, while VDET was
       still charging from 0 V. With the baseband muted throughout, the chain at ss_hot printed a
       detector step of 312.8 mV.
     - False pass of detector_step
     - VDET is read by a 10 Mohm meter, the detector's smoothing capacitors are 0.33 pF, the tone
       starts at 250 ns and the muted reading is taken over the 40 ns before it. The chain prints
       how far VDET moves within each reading.
     - chain rows detector_muted_settled and detector_full_settled (at most 2 mV, every corner);
       the muted-throughout runs at tt and ss_hot (doc/detector_reading.md)
   * - R13
     - With both clock pins low the divider ran free near 500 MHz, with two LO phases above 0.9 V
       for a third of the time.
     - Product risk
     - A NOR and a NAND of the clock pins raise a hold in normal mode when both pins sit at one
       level. Hold pulls I and IB low, so every phase is off, and holds the latches in reset until
       CLKP is low again. A clock stopped in its complementary state keeps the last LO phase on.
     - lo_clock bench, rows lo_clock_overlap, lo_clock_quiet and lo_clock_start at every corner
   * - R14
     - The LO gap was measured at 0.9 V. At the switch's real turn-on (source plus Vth) the gap
       was 3.8 deg at ff_hot and 17.1 deg at ss_hot, where no switch conducts for 19% of the
       period.
     - Documents; costs wanted power at ss_hot
     - lo_block and the chain measure gap and width at the follower level plus a switch-sized
       device's Vth at that corner. The first inverter pMOS of each gate grew from 8 to 12 um,
       which leaves about 2 deg of gap at ff_hot and gains about 2.4 deg of conduction at ss_hot.
     - lo_block row lo_phase_gap and chain row lo_phase_gap_chain (at least 0 deg, every corner);
       the chain prints lo_duty_on_pct
   * - R15
     - follower_quad's row measures the followers with the switches open (at least 0.97), while
       in the chain they carry the switched RF node, with a gain near 0.92.
     - Documents
     - The chain prints the in-chain follower gain and the RF-node ratio from one FFT of the
       window. The documents quote each figure with its bench.
     - chain figures follower_gain_i, follower_gain_q and rf_node_ratio
   * - R16
     - Counter-IM3 rested on uncoupled tank halves (a common-mode inductance that no coil has),
       and the model had no term for the product, reading 9 to 20 dB under the chain.
     - Product risk; model_counter_im3
     - rf_tank is a centre-tapped coil with its halves coupled by k = 0.7 at the same
       differential inductance. The model adds the pair's even-order current into the tank's
       common-mode impedance, remixed with the tone and the LO third-harmonic image, and the
       paths' HD3 with the followers on the switched RF node.
     - rf_block row cim3_block_low_coupling (k = 0.5, every corner); model bench row
       model_cim3_agreement (within 3 dB, every corner; missed at ss_hot by 0.11 dB and listed in
       signoff/pending)
   * - R17
     - The LTE record's ACLR came from the static model and was called an optimistic bound. A
       two-tone drive of rf_block gives IM3 17 dB above that model.
     - False claim
     - make lte runs a 16-tone record (9.36 dB crest) through the whole circuit on transistors at
       tt and ff_hot and reads ACLR from the transient. The claim is withdrawn.
     - make lte, recorded in doc/lte_record.md
   * - R18
     - At an LTE peak the transconductor pair cuts off one side (a 13.7 mA drain peak on a 3.06 mA
       bias), while DR11 and the crossed-corner table compared the tone's peak with the LTE
       condition.
     - False pass of a design rule
     - The peak is taken from the transient. Class-AB operation at the peaks is accepted and its
       ACLR shown. DR11 and the crossed-corner table are corrected, and the misses are listed.
     - make lte; signoff/pending rows lte_gate_peak and lte_sink_headroom
   * - R19
     - The DC test failed a good part at ss_cold_rlow (0.252 V against a 0.27 V edge) and at
       ff_hot_rhigh (0.467 V against 0.45 V), because the ATB levels follow the poly corner.
     - False fail
     - The single-ended window is 0.22 to 0.50 V, 30 mV outside the crossed spread. The
       differential, drift and all-off readings do the screening, and both planted defects are
       still caught.
     - signoff/dctest.toml row dc_test; signoff/crossed.toml row dc_test_crossed at the five
       resistor crossings; faults dctest_open_switch and dctest_weak_follower
   * - R20
     - bias_vgm_step_overshoot allowed 150%, so a replica loop ringing at half its step passed. The
       overshoot was VCMBB's step carried through the followers.
     - False pass
     - bias_block holds the RF nodes for the IREF step, and the limit is 10%.
     - bias_block rows at ss_cold and ff_hot (0% overshoot); the crossed bias_block runs
   * - R21
     - A shorter follower channel was not weighed as a noise lever.
     - Record incomplete
     - Attempt 10 (L = 0.3 um) reached -148.27 dBc/Hz on the schematic with every row it was run
       against met. It was not adopted, because the row stays 1.7 dB short and the follower rows
       of the layout would have to be redrawn at a new finger pitch.
     - noise bench; doc/output_noise.md, attempt 10
   * - R22
     - CI took 39 to 43 minutes against an aim of 30.
     - Process
     - The configurations run in two lanes, the DC test and its two layout faults have a
       configuration of their own, the model bench runs its chain beside its block runs, and the
       DC test steps at 1 ns. The repairs added work (a longer chain for settled detector
       readings, the clock-absent bench, the model's counter-IM3 runs), and CI is still over 30
       minutes; it stays listed as ci_time in signoff/pending.
     - .ci/run on a clean clone, with each stage's time and a core-minute table in the README
   * - R23
     - No circuit fault was caught on a figure of the model.
     - Compliance
     - The fault filter_wire_load_unit types one Q filter wire load as 8 pF. The model's image
       rejection of the nominal circuit, from the mismatch bench's path gains and phases, falls
       to 17.7 dBc at ss_cold.
     - row model_image_rejection (at least 30 dBc, every corner) and its [[fault]] entry
   * - R24
     - Comments that the simulation contradicted: the tank tuning, XPGM's headroom, VCAS over
       VGM, the follower level, and the follower well junction booked twice.
     - Cosmetic
     - Each comment now gives the simulated figure. Both junction forms stay, and
       spice/recqmod.spice says why and by how much.
     - bias_block and rf_block runs named in the comments
   * - R25
     - The divider takes I edges from one clock edge and Q edges from the other, so a clock duty
       of 50% + e is a skew of e x 180 deg, and the datasheet gave no tolerance.
     - Product risk
     - The duty that the clock source must hold is stated in the datasheet. A duty corrector was
       weighed and not added (doc/clock_duty.md).
     - make duty, recorded in doc/clock_duty.md

Review of the mid-band plan
---------------------------

These findings on the mid band's plan were made before it was built. The first cut of the mid band
answers each with a run, and the figures below are from the CI run of b2851f7 on 8 cores
(schematic mid-band cells, with the drawn followers and low-band switches extracted).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The low band's 30-sample worst skew (3.8 ps) is about 2 sigma, not 3. At 1.925 GHz the
       2.5 deg limit is 3.6 ps, so a fixed set of 30 would fail the skew and gain rows.
     - Mid-band mismatch rows
     - Skew budgeted at 0.8 ps sigma and pulse-width mismatch at 1 ps sigma. Every mid pulse edge
       comes from the clock through one of four matched NAND gates and drivers, whose clock
       devices are sized for width sigma (36 um).
     - lo_mid_mismatch, 30 samples at ss_cold: skew sigma 0.37 ps, width mismatch sigma
       0.71 ps (I) and 0.71 ps (Q). mismatch_mid, 30 samples: worst skew 1.17 deg, gain
       mismatch 1.68%, image rejection 39.4 dBc, LO leakage -43.5 dBc
   * - M2
     - CMOS 25% gates pass no pulse at 1.925 GHz at ss_cold and ss_hot, and draw 5.9 mA at tt for
       a 60 deg pulse.
     - Blocks the mid band's function and power
     - A current-mode divider whose outputs clocked comparators read, and four NAND gates that
       pass the clock's own half-periods, with CMOS drivers at the switches (a first cut with
       current-mode pulses and a comparator a phase failed, doc/design_failures.md).
     - lo_mid_block at every corner and at 3.4, 3.85 and 4.0 GHz: no missed edge, gap at the
       switch turn-on at least 3.4 deg, pulses at least 0.22 V over VDD - 0.2 V,
       6.24 mA at tt. function_mid 45.2 dB at tt
   * - M3
     - The mid chain at four corners and its mismatch runs do not fit CI's 30 minutes beside
       today's benches.
     - Process
     - The mid chain drives its clock without breakpoints and runs at a 20 ps cap, the mid
       mismatch runs are 14.4 ns long, and every new bench was timed when written.
     - Not met: CI took 4014 s and 444.2 core-minutes (README, signoff/pending ci_time)
   * - M4
     - Two detectors joined at VDET halve the locked low-band step.
     - Changes a locked row's figure
     - Each detector keeps its own load and smoothing, and band_ctrl's pass gates take only the
       selected one to VDET.
     - detector_step with the mid band attached: 250, 241, 151, 178 mV at tt, ss_cold, ss_hot and ff_hot
       (251, 253, 151 and 178 mV before); detector_step_mid 418, 425, 244, 265 mV

Review of the repairs
---------------------

The landed repairs were read again and run on a clean clone, with probes of the clock inputs and
of the chain's simulation cost. Rows R26 to R32 keep what was found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The divider clocks its master from CLKP and its slave from CLKN, so a delay of CLKN against
       CLKP's complement is an I/Q skew. With 30 ps of leg skew the nominal circuit reads 30.6
       dBc of image rejection at ss_cold, and the datasheet stated no leg tolerance.
     - Product risk
     - The datasheet states the leg skew together with the duty: at most 3 ps with the duty in
       49 to 51%, or at most 12 ps with it in 49.5 to 50.5%, with the worst 30-sample mismatch
       at ss_cold. A receiver that takes both latch clocks from one crossing was weighed and not
       built: its gate charge alone is about 0.4 mW by hand against 0.9 mW left at tt, it
       reopens the clock-absent hold, and the duty term stays (doc/clock_legs.md).
     - make legs, recorded in doc/clock_legs.md
   * - R27
     - CI took 88 minutes and about 520 core-minutes on 8 cores, and would not finish within 120
       minutes on 2 cores. The chain's 5 ps cap set 125,523 timepoints, the model bench reran the
       whole chain, and the DC test's weak-follower fault took about 640 s a corner.
     - Process
     - The chain runs at a 20 ps cap with trtol 20 and KLU over the same 582.86 ns. The model's
       transistor reference is a 482.86 ns whole-circuit run without the muted reading, at the
       chain's step control, with narrower DC sweeps. The path-gain transients take an 8 ps cap
       on KLU, lo_clock 20 ps and lo_block 10 ps. The DC test feeds its tester clock as digital
       events, sets xtrtol to 7 and caps the step at 5 ns. The lanes follow nproc, and .ci/run
       prints its wall and CPU time.
     - make accuracy (doc/step_accuracy.md), .ci/run's printed times and the README's table by
       bench
   * - R28
     - The lock's out_of_reach named sentences, so the noise row printed an error in place of
       "out of reach".
     - Record
     - doc/noise_attempts/attempt_06.md to attempt_08.md, one attempt a file, with the change,
       the run, the figure and why it was not adopted.
     - signoff run of the noise row; signoff lock
   * - R29
     - The model added the transconductor's third order and the common-mode remix at their worst
       phase, and missed model_cim3_agreement at ss_hot by 0.11 dB.
     - Model
     - The terms now add as phasors, with the LO third-harmonic image measured from the path
       curves. The agreement moved further off at three corners, because the terms themselves
       are off: the model's transconductor term is about 9 dB under the chain's transconductor
       product at tt. The row stays in signoff/pending with its figures.
     - model bench, tests/test_model.py
   * - R30
     - clock_duty.md was put together by hand and its ss_cold run at 48% never finished; the
       README's results came from a CI run that had not reached every row.
     - Record
     - make duty ran whole at CI's step control and doc/records.py wrote its table; the README
       and datasheet tables come from one complete CI run, named beside them.
     - doc/clock_duty.md, README
   * - R31
     - A stop on CLKN's falling edge took up to 1 ns and overlapped two phases. Both clock pins
       low failed a good part's all-off DC reading.
     - Documents
     - Datasheet narrows both statements to CLKP-edge stops and states the DC test's clock levels.
     - lo_clock, dctest
   * - R32
     - Magic's capacitor order changed from one extraction to the next and moved the mid
       chain's figures at ss_hot, so a pending row passed in one CI run.
     - Layout
     - fold.py writes one order. The spread stays in signoff/pending.
     - tests/test_fold.py, doc/step_accuracy.md
