Design review
=============

The lane plan was reviewed twice before design work, and again on the first
lane and on the landed lane. Each finding below was worked as a concrete
failing case. The table gives its severity, the fix taken in the design, and
the test or run that covers it, or the key in signoff/pending under which it
is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The SDC leaves its linear range at ss: a pair with 0.13 V of overdrive is fully switched at +-0.19 V, so after runs of equal bits the victim's own crosstalk passes at 0 to 46% while the VGA paths pass it in full.
     - high
     - Termination as two 25 ohm with the SDC on the tap (+-100 mV about vdd - 0.1 V). Target: under 10% compression over +-150 mV.
     - benches/sdc.sp (sdc_compression_pct). Not met in the lane's SDC: pending key sdc_compression (see R15).
   * - R2
     - Offset trim runs before the VGAs are on, and each VGA pair adds offset, so the trimmed slicer is off by 14 to 25 mV once the codes are set.
     - high
     - Offset, then VGA calibration, then offset again at the final codes; each VGA code judged by half the span between its upper and lower thresholds.
     - The logic runs offset, VGA, then offset calibration (logic bench, normal case, which checks every step). The offset bench (``signoff sim signoff/lane.toml offset --corner tt``) runs the second pass on transistors at the trained VGA codes over 16 seeds: the path offset is 77.8 mV rms, one seed lies beyond the trim span and the worst residual is 204.7 mV, so slicer_offset_trimmed is open in signoff/pending.
   * - R3
     - Calibration (parked at vdd) and data run the SDC at operating points 0.2 V apart, and a tail near triode moves the gain by a third, so the trained code mis-cancels in data.
     - medium
     - The tap raises the data level to vdd - 0.1 V. Target: SDC gain moving under 3% between the levels.
     - benches/sdc.sp (sdc_gain_shift_pct). Met at tt and ff, 4.5% at ss: pending key sdc_gain_shift.
   * - R4
     - The lane run cannot settle vref when each pad starts at its first bit, 200 mV from the mean.
     - high
     - Bench transmitters sit at their mid level for the operating point and start their PRBS at time zero. With the reference DAC (R16) nothing has to settle: the lane bench fails when vref is more than 2 mV from the DAC's level at the first counted bit or moves more than 2 mV over the counted bits.
     - benches/lane.py, every corner (vref_offset_mv, vref_drift_mv).
   * - R5
     - A 20 ns reference filter ripples 9 to 12 mV on PRBS7.
     - medium
     - 50 ns filter on the half-swing tap.
     - Rows reference_ripple and reference_ripple_8g (benches/term.sp, two poles of 25 and 20 ns) at every corner.
   * - R6
     - The reference is unsettled after a lane changes from parked to PRBS, so the final check of a healthy lane fails for tens of ns.
     - high
     - Four ss reference time constants after every change of partner_prbs; at wake vref stays held until din toggles.
     - Logic bench: every step checked for four time constants after a change of partner_prbs (normal case), partner resuming 0, 20 and 60 ns late (partner_late).
   * - R7
     - The sampling phase came from a model with no clock path, while buffers and StrongARM aperture move the decision by about 25 ps.
     - high
     - Clock-to-sampling delay measured per corner and carried into the bench clock phase.
     - benches/lane.py (clk_to_sample_ps, clk_to_q_ps) at every corner and row sampling_instant (the bench's instant within 5 ps of the transistor eye centre); benches/slicer.sp (clk_to_sample_ps).
   * - R8
     - Model and transistor eyes measure different things (a million noisy bits against 254 noiseless ones).
     - high
     - model_eye_error compares the model's replay of the exact transistor stimulus, window and phase, with noise and jitter off.
     - tests/test_measure.py (agreement cases); benches/lane.py (model_eye_error).
   * - R9
     - One VGA sizing cannot cover both neighbours: lane 3 lands near code 1.5 at ss.
     - high
     - Two VGA unit sizes from the channel's coupling ratio.
     - Two unit sizes (unit1 2, unit3 1). Logic bench case model_optimum; xtalk bench at ss (row xtalk_residual_slow).
   * - R10
     - A missing aggressor passes as a cancelled one when the partner ignores partner_prbs.
     - high
     - Residual with the VGA off measured first and an absent aggressor flagged below a floor register.
     - Logic bench cases absent and swapped.
   * - R11
     - Idle during calibration keeps codes under trial.
     - medium
     - Idle restores any code under trial; wake from an interrupted training retrains in full.
     - Logic bench cases idle_step_1 to idle_step_12.
   * - R12
     - Wake at 8 Gb/s takes 320 ns when timers count cycles.
     - medium
     - Timers count nanoseconds through a rate register.
     - Logic bench case wake_8g; model bench wake_ns_8g_short and wake_ns_8g_long (wake_time).
   * - R13
     - A circuit fault aimed at the lane row reruns the lane at every corner, about 250 CPU minutes.
     - medium
     - Faults aim at block benches and the model, never at the lane run.
     - Faults dac_shunt_typo (vrefdac bench), bias_slow_wake (model bench, wake_time) and vga_keeps_last_code (logic bench). Layout fault: pending key fault_layout. CI wall time: datasheet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The held reference leaks away in a long idle: at ss it drifts toward vdd, din stays at 0, the hold is never released and wake fails.
     - high
     - Nothing is held. In data vref comes from a 6-bit DAC referred to vdd (vrefdac), whose code the logic keeps through idle, so the length of an idle does not matter.
     - Model bench wake after 1 us and after 100 us of idle at 16 and 8 Gb/s (wake_ns_16g_long, wake_ns_8g_long); vrefdac bench settling (reference_dac_settle).
   * - S2
     - The reference follows the payload: 800 equal bits move vref by about 60 mV at tt, which misreads the next isolated bit.
     - high
     - In data vref is the DAC at the code found by reference training (the middle of the error-free codes), so the payload does not move it.
     - Row reference_long_run (benches/term_longrun.sp, refsel on the DAC, 800 equal bits) at every corner.
   * - S3
     - Retraining after an idle during the final PRBS check starts offset calibration with vref still held at the data mean, 100 mV from the parked tap.
     - high
     - Retraining starts with refsel low and the lanes parked, and waits four reference time constants of tracking before offset calibration. No hold exists.
     - Logic bench cases idle_step_* (idle asserted in every training step, each followed by wake).
   * - S4
     - partner_prbs has no payload state, so a partner resuming payload at wake is checked as PRBS and the lane retrains.
     - medium
     - The partner sends payload on lane 2 only while trained is high and otherwise obeys partner_prbs; trained clears on idle and sets again after the wake check.
     - Logic bench case payload.
   * - S5
     - Six trim bits of under 4 mV reach about 125 mV, less than three sigma of path offset plus the crosstalk read with the VGA off.
     - high
     - Seven trim bits, code 64 no trim, span over +-170 mV with steps under 3.2 mV. A threshold search that ends at an end code sets a range flag.
     - Rows trim_span_three_sigma and trim_step (benches/slicer.sp) at every corner. Range flag: logic bench (doc/logic.rst, FLAGS register).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - With the common pole near 10 GHz the residual at the adder output cannot reach 0.30 through this channel, because lane 1's own through path has a notch near 7 GHz where no derivative of it cancels the crosstalk. Ideal filters give 0.36 and 0.38 at ss.
     - high
     - Planned: pole at 2.5 GHz at tt. Built and measured as the second front end, whose eye closed in the lane (doc/design_notes.rst), so the lane keeps the 10 GHz pole. The VGAs are calibrated with the CTLE flat (cal input), which is in the lane.
     - scripts/pole_scan.py (doc/pole_scan.png). Row xtalk_residual_slow (xtalk bench, transistors, at the logic's codes). Open: pending key pole_move.
   * - R15
     - An SDC with gain 2.4 compresses 63 to 82% over +-150 mV at 0.665 V.
     - high
     - Planned: a degenerated stacked pair with a crossed linearising pair, gain near 0.9. Built (8.0% at ss), but the gain could not be moved behind the adder, so it is not in the lane.
     - benches/sdc.sp. Open: pending key sdc_compression.
   * - R16
     - A reference taken from the lane's own data follows the payload and leaks when held.
     - high
     - Trained 6-bit DAC in data, tracking filter only in parked calibration, chosen by refsel.
     - Rows reference_long_run, reference_ripple, reference_ripple_8g and reference_dac_* (term, term_longrun and vrefdac benches).
   * - R17
     - The eye width on a 1/64 UI grid meets 0.35 UI at ss by one grid step.
     - medium
     - The width interpolates the zero crossings of the height and follows the eye across the UI's ends at the best latency.
     - tests/test_measure.py (a width between grid points, an eye centred on the UI edge). Lane bench at ss.
   * - R18
     - The slicer's trim and input gates add noise and an input pole that no transient shows.
     - medium
     - The slicer bench reports input-referred noise and input bandwidth; the model carries the receiver's .noise at the slicer input.
     - benches/slicer.sp (slicer_input_bw_ghz) at every corner. Model bench at every corner: noise_mv is the receiver's .noise at the slicer input (receiver_noise_mv) and the slicer's own (slicer_noise_mv, from benches/slicer_noise.inc run on the slicer deck's circuit) in quadrature.
   * - R19
     - After a 2.5 GHz low-pass the CTLE needs about 18 dB of peaking at 8 GHz at ss.
     - high
     - Planned with the pole move. Built as the second front end's CTLE (16.75 dB at ss, five recorded attempts). The lane keeps the 9 dB CTLE that suits its 10 GHz pole, with the cal switch added.
     - Row ctle_cal_flatness (benches/ctle.sp). Open: pending key ctle_peaking.
   * - R20
     - Wake at 8 Gb/s misses 200 ns once the handshake and a clock-counted pipeline are included.
     - high
     - Settle timer 50 ns, check 48 ns, timers in nanoseconds through the rate register.
     - Model bench wake_ns at 16 and 8 Gb/s after a short and a long idle (wake_time). Logic bench case wake_8g.
   * - R21
     - With the pole five times lower the VGA optima fall to code 1.
     - medium
     - Planned: adder main-path gain raised to 1.5. Seven recorded attempts reached 0.57 within 10% compression; the lane keeps its pole at 10 GHz, where the VGA optima stay at codes 4 and 5.
     - Logic bench case model_optimum. Open: pending key adder_gain.
   * - R22
     - One trained bit for every lane lets lane 2's idle stop the bus.
     - medium
     - trained governs lane 2's payload only; neighbours obey partner_prbs only while lane 2 calibrates.
     - Logic bench case payload.
   * - R23
     - The eye width at ss is set by the channel and trades against the residual.
     - high
     - Planned: pole at 2.5 GHz and a CTLE with two different zeros. Not in the lane (see R14). The model prints its width over a million bits beside the transistor width.
     - Lane bench at ss (eye_width_slow). Model bench long_width_ui_16g.

Review of the landed lane
-------------------------

The landed lane was read as netlists, benches and model with one operating
point at ss, and the eye and the residual were recomputed on the channel with
ideal blocks over long windows (R24 to R33). A second reading of the changed
plan by hand calculation and device operating points gave R34 to R38. Most of
the fixes belong to the front end at the 2.5 GHz pole, which is not built yet,
so their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R24
     - The eye rows are judged on 262 bits of one alignment of the four patterns (about half of the PRBS9 period, 13% of PRBS11, under 1% of PRBS15). At ss the lane bench reads 118.1 mV and 0.375 UI, the model's noise-free eye over a million bits 83.7 mV and 0.223 UI.
     - high
     - The documents give both windows side by side. The eye rows are judged at ss on the transistor run's 832 bits (R39). A worst-case stimulus by peak distortion runs through the transistor lane at ss, and the model prints q_long.
     - README and datasheet (Lane results) give the lane bench's eye beside the model bench's long_eye_mv_16g and long_width_ui_16g at every corner. The datasheet (Long window and worst-case stimulus) gives the lane_worst bench at ss (eye_height_worst_mv) and the model bench's eye_height_long_mv, eye_width_long_ui and q_long beside the transistor window.
   * - R25
     - Block benches drive their block from a VCVS at the wrong common mode or load it with a stand-in (xtc_ac into a 32-fin load, ctle into 3 fF, the slicer from 1.5 kohm at 0.475 V), and the model takes parameters from such decks.
     - high
     - Every block driven by its real previous stage, or a source at that stage's common mode and output impedance, and loaded by its real next stage.
     - The xtc_ac bench is driven by lane 2's and both neighbours' front ends and loaded by ctle2, the ctle bench driven by the real canceller and loaded by both slicers, and the slicer bench, the slicer's noise and the clock-to-sample delay that the model reads are taken with ctle2 driving both slicers from the adder's common mode and resistance at the corner. Old and new figures are in the datasheet (Blocks) and doc/design_notes.rst. The trim levels that the model reads stay on the slicer driven at 0.475 V, because at the CTLE's common mode they moved the logic's lane 1 code at ff and the ff lane missed the model agreement row (pending key block_surroundings).
   * - R26
     - The clock-to-sample delay is found with the slicer input at vdd/2 while the CTLE's output sits 80 mV higher at ss.
     - medium
     - The delay measured with ctle2 driving the slicers at the corner's common mode.
     - Slicer bench and the lane bench's clock timing, with ctle2 driving the slicers (clk_to_sample_ps 26.2 ps at ss against 27.1 ps before). Row sampling_instant holds the bench's instant within 5 ps of the transistor eye centre at every corner.
   * - R27
     - The SDC's incremental gain at the data levels is about 0.78 of its value at balance at ss, so a code trained parked over-cancels in data, and the xtalk bench holds the victim at mid level.
     - high
     - A linear SDC, and the xtalk bench run with the victim held at each data level.
     - xtalk bench at ss (residual_ratio_data, run by CI, pending): 0.662 for lane 1 at the low data level and 0.605 at the high level against 0.386 at mid level, because the victim's own path carries 38 to 42 mV of crosstalk at the data levels against 71 mV at mid level. Pending keys sdc_compression and sdc_gain_shift.
   * - R28
     - At ss the adder's tails have 59 to 115 mV of drain-source voltage and the SDC's input device is at the edge of triode at one level.
     - high
     - Every signal-path device's saturation margin printed by its bench at ss and ff at both data levels, 50 mV required.
     - sdc, xtc_ac and ctle benches (saturation_margin_mv, from the model's vdssat, rows sdc_saturation_margin, xtc_saturation_margin and ctle_saturation_margin at ss and ff in CI, pending): -55.1, -146.8 and -44.8 mV at ss. The stack table at ss and at ff, 100 C and 0.665 V is in doc/design_notes.rst (Headroom).
   * - R29
     - Each VGA keeps 14 units conducting at every code, so its noise and offset do not fall with the code, and vga1 gives 48.9 mV rms of the path offset.
     - high
     - Unused units switched off and their current steered into a dummy outside the summing node.
     - Not built yet. The path offset by block is in doc/design_notes.rst (Mismatch).
   * - R30
     - The path offset before trim is 77.8 mV rms at the slicer, 73 mV of it common to both slicers, so one seed ends beyond the 182 mV trim span and the worst residual is 204.7 mV.
     - high
     - An offset DAC into the first CTLE stage's outputs, trained with both slicers before each slicer's own trim.
     - Not built yet. Offset bench (slicer_offset_trimmed, pending).
   * - R31
     - Every gain rests on a fixed 20 uA reference times resistors that spread 15%, so the CTLE's gain at 8 GHz runs from 2.52 fast and hot at low supply to 5.61 slow and cold, where the eye is 30.3 mV and 0.293 UI and training times out on lane 3.
     - high
     - A constant-gm bias for the resistor-loaded stages, gain moving under 15% over all five corner settings.
     - Not in the lane. Three attempts with a beta multiplier are in doc/design_notes.rst (Gains moving with the corner on a fixed reference). The crossings are run outside CI (datasheet, Crossed corners). Pending keys constant_gm_bias and crossed_corners.
   * - R32
     - The receiver's noise at the slicer is 11.8 mV rms at ss (13.5 mV with the slicer) against a noise-free million-bit margin of 11.4 mV, and the chain from SDC to CTLE draws 1.7 mW of the 14 mW budget.
     - high
     - A noise budget by block, a power budget that spends on the SDC, the adder and the CTLE, and model targets set before transistors.
     - ``make targets`` (scripts/targets.py with model/behaviour.py) closes the residual and both windows at poles of 2.0 to 2.75 GHz, but q_long of 7 needs 21.7 mW or more in the SDC, adder and CTLE against 7.5 mW (datasheet, Block targets; pending key block_targets). ``scripts/budget.py --noise`` gives the noise by block beside the plan. Model bench q_long and noise_total_mv at every corner (row q_long, pending). Pending key model_errors_16g.
   * - R33
     - With the VGA gain 10% off its optimum, the residual at ss holds under 0.30 only for poles of 3 GHz and below.
     - high
     - Pole 2.5 GHz at tt, chosen finally with the model.
     - scripts/pole_scan.py (doc/pole_scan.png), and ``make targets`` with 3-bit codes rounded (lane 3 at 0.282 at 3.0 GHz, 0.274 at 2.75 GHz). The canceller is still at 10 GHz: pending keys pole_move and xtalk_residual_slow.
   * - R34
     - At 0.665 V the SDC's linear output common mode and the adder's main pair leave a window of about 20 mV at ss, which closes above an SDC gain of 1.05.
     - high
     - The low-pass also shifts the level through a resistor to a lower common mode, the offset DAC moves to the first CTLE stage, and the stack of margins is one table kept by the benches.
     - The stack table from the sdc, xtc_ac and ctle benches at ss and at ff, 100 C and 0.665 V (doc/design_notes.rst, Headroom). Not built yet: the level-shifting low-pass and the offset DAC, so the table has no offset DAC end codes.
   * - R35
     - The noise budget left out the neighbours' front ends, whose noise reaches lane 2's slicer about four times more strongly than lane 2's own.
     - high
     - Neighbour front ends in the noise table, about 1.5 nV/rtHz at each SDC output.
     - The model bench's .noise deck carries both neighbour front ends and prints the noise of each block (receiver_noise_lane1_front_mv and the rest; at ss 1.89 mV from lane 1's front end, 1.08 mV from lane 3's, 5.51 mV from the canceller's high-pass filters, 9.01 mV from the VGAs and adder). ``scripts/budget.py --noise`` sets them beside the plan (datasheet, Noise by block). Model bench q_long takes that noise with the slicer's.
   * - R36
     - Six worst-case sequences of 128 bits each are 768 transistor bits, about 35 CPU minutes, which takes CI past 60 minutes.
     - high
     - Only the two sequences at the sampling instant run in CI, side by side. The edge margins come from the model and a recorded make target.
     - CI wall time, CPU total and the longest benches in the datasheet (Continuous integration). The lane_worst bench runs the two sequences at the instant, the model bench prints eye_margin_early_mv and eye_margin_late_mv, and make lane_margins runs the four sequences of the edges in transistors.
   * - R37
     - With the slicer's 6.45 mV rms of noise a residual of 8 to 12 mV reads about 21 to 23 mV, so the ratio check either times out a healthy lane or cannot enforce 0.30.
     - high
     - A noise reading with every lane parked, subtracted in quadrature, a longer count either side of the best code, and the logic bench trained with the model's noise on.
     - Model bench trained_with_noise. One attempt, the parked noise reading subtracted in quadrature and the best code with its neighbours read again over twice the count, was built and run: it trained with noise at tt and ff but not at ss, and the logic bench with noise failed 16 of 25 cases, because residual and noise add almost linearly in an extreme reading. It is not in the logic (doc/design_notes.rst; pending key training_with_noise).
   * - R38
     - Two zeros at 1.5 and 5 GHz give at most 17.0 dB with output poles at 12 GHz, and the CTLE must also give 9 to 12 at 8 GHz at ss against the project's best of 7.75.
     - medium
     - Output poles of 14 to 16 GHz, the first zero at 1.2 to 1.5 GHz, and a row on the gain at 8 GHz.
     - Not built yet (pending key ctle_peaking).

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R39
     - The eye rows were judged on 262 bits of one alignment. Over 832 bits at ss the width is 0.312 UI.
     - high
     - Eye at ss over 832 bits, row eye_window_slow.
     - Lane bench at ss. Pending key eye_width_slow.
   * - R40
     - Codes trained at ff, 0 C and 0.735 V, then held at ff, 100 C and 0.665 V, decide a bit wrong.
     - medium
     - Documented: retrain after such a move.
     - doc/logic.rst (Idle and wake). Pending key constant_gm_bias.
   * - R41
     - At ss lane 3 reads 24 trim steps at codes 3, 4 and 5, and vga_cal kept the first of equal readings, at the edge of the flat bottom.
     - medium
     - vga_cal keeps the middle of a run of equal smallest readings, rounded down. At ss the codes are 5 and 4.
     - Logic bench case tied_codes. Lane bench at ss.
   * - R42
     - At the crossings of the specification's ranges the lane does not train slow and cold (lane 3 time-out), its eye is 29.6 mV fast and hot at low supply and 9.7 mV with slow devices and passives 15% low.
     - high
     - The constant-gm bias of R31 with the 2.5 GHz front end. Not fixed. The time-out slow and cold is R43.
     - Crossed-corner runs outside CI (datasheet, Crossed corners, make crossings). Pending key crossed_corners.
   * - R43
     - Slow and cold vga_cal times out lane 3 on a fixed TARGET of 36 trim steps (best reading 40), although on those codes the transistor lane reads 0 errors and its widest eye, because every reading grows with the gain from pad to slicers.
     - high
     - TARGET is referred to lane 1's off reading (a time-out above TARGET/64 of it, TARGET 32). Slow and cold the logic trains codes 5 and 3, and every other setting keeps its codes.
     - Logic bench case gain_high. Lane bench at ss and 0 C outside CI (datasheet, Crossed corners).
