Design review
=============

The lane plan was reviewed twice before design work. Each finding below was
worked as a concrete failing case. The table gives its severity, the fix taken
in the design, and the test or run that covers it, or the key in
signoff/pending under which it is still open.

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
     - benches/sdc.sp (sdc_compression_pct). Not met: pending key sdc_compression.
   * - R2
     - Offset trim runs before the VGAs are on, and each VGA pair adds offset, so the trimmed slicer is off by 14 to 25 mV once the codes are set.
     - high
     - Offset, then VGA calibration, then offset again at the final codes; each VGA code judged by half the span between its upper and lower thresholds.
     - Mismatch bench and logic bench, not built: pending keys offset_bench and logic.
   * - R3
     - Calibration (parked at vdd) and data run the SDC at operating points 0.2 V apart, and a tail near triode moves the gain by a third, so the trained code mis-cancels in data.
     - medium
     - The tap raises the data level to vdd - 0.1 V. Target: SDC gain moving under 3% between the levels.
     - benches/sdc.sp (sdc_gain_shift_pct). Met at tt and ff, 4.5% at ss: pending key sdc_gain_shift.
   * - R4
     - The lane run cannot settle vref when each pad starts at its first bit, 200 mV from the mean.
     - high
     - Bench transmitters sit at their mid level for the operating point and start their PRBS at time zero. The lane bench fails when vref is more than 2 mV from the line mean at the first counted bit.
     - benches/lane.py, every corner (vref_offset_mv).
   * - R5
     - A 20 ns reference filter ripples 9 to 12 mV on PRBS7.
     - medium
     - 50 ns filter on the half-swing tap.
     - benches/term.sp (vref_ripple_mv, vref_ripple_8g_mv). Met at 16 Gb/s; 4.9 mV at 8 Gb/s and ff against 3 mV: pending key vref_ripple_8g.
   * - R6
     - The reference is unsettled after a lane changes from parked to PRBS, so the final check of a healthy lane fails for tens of ns.
     - high
     - Four ss reference time constants after every change of partner_prbs; at wake vref stays held until din toggles.
     - Logic bench, not built: pending key logic.
   * - R7
     - The sampling phase came from a model with no clock path, while buffers and StrongARM aperture move the decision by about 25 ps.
     - high
     - Clock-to-sampling delay measured per corner and carried into the bench clock phase.
     - benches/lane.py (clk_to_sample_ps, clk_to_q_ps) at every corner; benches/slicer.sp (clk_to_sample_ps).
   * - R8
     - Model and transistor eyes measure different things (a million noisy bits against 254 noiseless ones).
     - high
     - model_eye_error compares the model's replay of the exact transistor stimulus, window and phase, with noise and jitter off.
     - tests/test_measure.py (agreement cases); benches/lane.py (model_eye_error).
   * - R9
     - One VGA sizing cannot cover both neighbours: lane 3 lands near code 1.5 at ss.
     - high
     - Two VGA unit sizes from the channel's coupling ratio.
     - benches/lane.py (model_residual_1, model_residual_3 and the chosen codes); xtalk bench not built: pending key xtalk_bench.
   * - R10
     - A missing aggressor passes as a cancelled one when the partner ignores partner_prbs.
     - high
     - Residual with the VGA off measured first and an absent aggressor flagged below a floor register.
     - Logic bench, not built: pending key logic.
   * - R11
     - Idle during calibration keeps codes under trial.
     - medium
     - Idle restores any code under trial; wake from an interrupted training retrains in full.
     - Logic bench, not built: pending key logic.
   * - R12
     - Wake at 8 Gb/s takes 320 ns when timers count cycles.
     - medium
     - Timers count nanoseconds through a rate register.
     - Logic and model benches, not built: pending keys logic and model_bench.
   * - R13
     - A circuit fault aimed at the lane row reruns the lane at every corner, about 250 CPU minutes.
     - medium
     - Faults aim at block benches and the model, never at the lane run.
     - Faults not built: pending keys fault_circuit_block, fault_circuit_model, fault_logic, fault_layout.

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
     - The held reference is good for a limited idle (term bench: 0.22 mV/us at ss, 2 mV in about 9 us). The logic must release the hold on a timer, never only on din, and treat a longer idle as a stale reference that needs four time constants of tracking before its check. The model's hold needs the leakage.
     - benches/term.sp (vref_drift_mv_per_us). Logic and model not built: pending key reference_idle.
   * - S2
     - The reference follows the payload: 800 equal bits move vref by about 60 mV at tt, which misreads the next isolated bit.
     - high
     - Open. A payload-independent reference during data needs either a trained reference held by the logic or a bounded disparity on the payload.
     - Row reference_long_run of signoff/lane.toml (benches/term_longrun.sp, 56 mV at tt against 2 mV), pending.
   * - S3
     - Retraining after an idle during the final PRBS check starts offset calibration with vref still held at the data mean, 100 mV from the parked tap.
     - high
     - When wake leads to full retraining, the logic releases the hold as pd falls and waits four reference time constants before offset calibration.
     - Logic bench, not built: pending key logic_idle_each_step.
   * - S4
     - partner_prbs has no payload state, so a partner resuming payload at wake is checked as PRBS and the lane retrains.
     - medium
     - The partner sends payload only while trained is high and otherwise obeys partner_prbs; trained clears on idle and sets again after the wake check.
     - Logic bench, not built: pending key partner_payload.
   * - S5
     - Six trim bits of under 4 mV reach about 125 mV, less than three sigma of path offset plus the crosstalk read with the VGA off.
     - high
     - Seven trim bits, code 64 no trim, span over +-170 mV with steps under 3.2 mV. Threshold searches that reach an end code are to be flagged by the logic.
     - Rows trim_span_three_sigma and trim_step of signoff/lane.toml (benches/slicer.sp) at every corner. End-code flag: pending key logic.
