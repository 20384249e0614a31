Design review
=============

The plan was reviewed by reading, before any circuit was designed, and a
second reading of the plan and the specification followed (rows S1 and S2).
The landed first lane was then read as a designer would, and the revised
plan was read again by a reviewer who had no part in it (rows L1 to L11).
The landed logic and model were read the same way (rows L12 to L25), and so
were the trim, the model at the sampling phase and the logic's repairs
(rows L26 to L40). L26 to L29 and L34 to L40, on the slicer DACs, the
trim's reach and the logic, are answered below. L30 to L33, on the clock's
place in the eye, are not answered yet and have no row here. Each finding is kept below with the case that fails, its severity, the fix, and the run that
covers it. "In place" means the run exists and is part of ``make test``;
"pending" means the run is not built yet and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A mux output holds its decision for one UI only, so one fixed 4 GHz
       demux phase cannot sample both streams at every corner.
     - high
     - A D-latch (``dfe_latch``) after each mux on its own phase; the other
       phase's mux is selected by that latch.
     - In place: the dfe bench in sign-off at every corner (rows
       ``dfe_errors`` and ``dfe_loop_margin``), and ``lane.errors``.
   * - R2
     - 300 simulated bits leave fewer than the 254 compared bits of
       ``prbs7_bits`` after the 2 ns flight time and alignment.
     - high
     - The lane sends 416 bits and counts compared bits from the first
       settled decision after the flight time; below 254 it fails.
     - In place: ``lane.bits`` at every corner, ``channel`` prints
       ``flight_ns``.
   * - R3
     - Training h1 and dlev together stops with h1 near its reset value.
     - high
     - Train the two class thresholds directly, each in windows of its own
       class, then h1 = (s+d)/2.
     - In place: logic bench cases ``h1_reset_high`` and ``h1_reset_low``
       (trained thr_H within one code of the model's midpoint), in
       ``logic_bench_failures``.
   * - R4
     - A 7-bit thr DAC cannot reach the (1,1) data level.
     - high
     - thr is 8 bits sign-magnitude at about 3 mV a step, sums saturate, and
       a level beyond full scale stops with "threshold out of range".
     - In place: the model bench measures the thr DAC on the transistors and
       prints the largest class level over its full scale at every corner
       (row ``class_level_full_scale``, at most 0.9); logic bench case
       ``threshold_out_of_range``.
   * - R5
     - An NMOS shunt switch cannot silence a live input during calibration.
     - high
     - cal opens a series transmission gate and closes a shunt transmission
       gate to vcm; the link partner holds electrical idle.
     - In place: logic bench case ``input_not_quiet`` (a leak through the cal
       gates with a live input); the cal_residual bench in sign-off at every
       corner (rows ``cal_residual``, at most 5 mV, and ``cal_residual_live``).
   * - R6
     - Unstaggered demux clocks cost about 580 ps of latency.
     - medium
     - Each demux clock has its own fixed delay to the 8 GHz source, the
       same at every corner.
     - In place: ``lane.latency_ns`` and the first level's sampling
       position at every corner; the demux bench in sign-off at every corner
       (rows ``demux_errors``, ``demux_setup_margin``, ``demux_hold_margin``).
   * - R7
     - The clock wire budget had no 8 GHz transfer term.
     - low
     - The receiver is sized for 50 mV of far-end amplitude and the plan
       budgets 75 ps of insertion.
     - In place: the clock bench in sign-off at every corner and at
       wirefactor 2 (``clock.duty_pct``, ``clock.swing_mv``,
       ``clock.insertion_ps``).
   * - S1
     - Decisions stay valid for about one UI after the D-latch, so one 4 GHz
       clock cannot capture the even and odd streams at the same instant.
     - high
     - Retiming latches: even passes a latch on CLKB and one on CLK, odd a
       latch on CLK, so both streams change on the same CLK edge and hold
       125 ps for the first demux level.
     - In place: the dfe bench in sign-off at every corner, rows
       ``dfe_hold_even`` and ``dfe_hold_odd`` (at least 100 ps of the
       125 ps), and ``lane.errors``.
   * - S2
     - Calibration must trim the CTLE and gain-stage offsets as well, while
       the mismatch bench varies only the slicers.
     - high
     - The mismatch bench must draw threshold offsets for the CTLE, gain
       stage and bias devices too and calibrate through cal as the logic
       does; the trim range is then set from the total offset.
     - In place: the mismatch bench (16 seeds at every corner, every device
       of termination, bias, CTLE, gain stage, DAC reference and the four
       slicers drawn, calibration by ``rx_logic`` in Verilator on trim tables
       measured on the transistors). ``slicer_offset_trimmed`` (2.1 to 4.5 mV
       against 10) and ``cal_failures`` (none) are met at every corner.
       Unmet: ``trim_range``, 3.50 to 4.93 sigma of the total offset against
       4.5, stands in ``signoff/pending``.
   * - L1
     - The gain stage limits the slicer input at about 250 to 290 mV, and the
       (1,1) class level lies beyond the thr DAC's reach at the fast corner,
       so training would stop with "threshold out of range".
     - high
     - The gain stage's tails are cut to 0.36 mA (nf 9) behind a shared
       150 ohm top resistor, and each thr unit is biased from a resistor to
       vdd through an 8-fin diode. In the clean-clone CI run of commit
       30e1927 the limit A is 127 to 203 mV over the four corners, 0.47 to 0.68 of the threshold
       at thr 127 (255 to 297 mV), and the largest class level is 0.46 to
       0.58 of it.
     - In place: row ``class_level_full_scale`` (model bench, every corner,
       every boost) and ``training_time`` at every corner; the model is a
       Wiener model whose limit comes from a DC sweep.
   * - L2
     - Block benches fed nbias from an ideal 100 uA source, so they judged
       the blocks at currents the lane never has.
     - medium
     - The bias block in every block bench, and the slicers' own DAC
       reference where they have one.
     - In place: the clock, dfe, slicer, frontend and cal_residual benches at
       every corner with the bias block.
   * - L3
     - The slicer, front-end, cal-residual, demux and offset benches run by
       hand with their own corner, so CI does not rerun them.
     - medium
     - Each becomes a sign-off bench with own rows; the offset bench folds
       into the mismatch bench.
     - In place: benches slicer, frontend, cal_residual, demux and mismatch
       in sign-off at every corner; no deck keeps its own corner.
   * - L4
     - The first demux level's capture point is the lane's smallest timing
       margin (20 ps after a change at ss_0p665v_125c with doubled wires).
     - medium
     - The lane measures the level-1 latch's setup and hold at its corner and
       prints the capture margin at every corner and at wirefactor 2; the
       doubled-wire report and the crossed corners carry it.
     - In place: row ``demux_capture_margin`` at wirefactor 1 and 2,
       ``doc/wires2x.rst`` (``make wires2x``) and
       ``doc/crossed_corners.rst`` (``make crossed``).
   * - L5
     - A lane run cost 55 to 60 CPU-minutes, and a CI run on a loaded
       machine passed the lane's 60-minute limit.
     - high
     - Boost and model parameters from AC, DC and a threshold search; 266
       bits at a 2 ps step; the transmitter starts during the settle; the kit
       flip-flops replaced by their pin load (design notes "Cost of a lane
       run", "Time step of the lane").
     - In place: 15.4 CPU-minutes a lane run at tt_0p700v_25c (``make
       lane`` alone on commit 30e1927); the README states the clean-clone CI
       time.
   * - L6
     - At boost 7 h1 is a few mV, so an inverted mux select would pass every
       lane row.
     - medium
     - The lane and the model print the eye with the thresholds at zero
       beside the trained eye; the dfe bench's worst-pattern rows stay.
     - In place: ``lane.inner_eye_dfe_off_mv``, ``model.eye_dfe_off_mv``,
       rows ``dfe_errors`` and ``dfe_loop_margin``; logic bench case
       ``margin_scan``.
   * - L7
     - Calibration stepped trim the wrong way, since a positive trim raises
       the threshold.
     - high
     - Trim moves up when ones outnumber zeros.
     - In place: logic bench cases ``offset_positive`` and
       ``offset_negative``; the mutant ``tests/mutants/trim_direction.patch``
       reverses it and both cases fail (``make mutants``, outside CI).
   * - L8
     - The trim DAC's 1-fin units are too small for the 10 mV row.
     - high
     - Unit devices sized for mismatch, a step of at most 4 mV over 4.5 sigma.
     - In place: the trim is now a ladder-driven trim pair (L13), whose every
       step is under 4 mV (``slicer_trim_step``) and rises
       (``slicer_trim_rises``), and the offset after trim is under 10 mV
       (``slicer_offset_trimmed``). Unmet: the mismatch bench's
       ``trim_range`` (4.5 sigma) stands in ``signoff/pending``.
   * - L9
     - Each slicer's DAC reference spreads its full scale by 25 to 50%, more
       than the thr headroom.
     - high
     - One DAC reference for the four slicers through large devices; thr full
       scale at least 1.25 times the largest class level.
     - In place: ``slicer_ref`` feeds the four slicers; row
       ``class_level_margin`` (at most 0.8, met at every corner). The mismatch bench's
       ``thr_reach_failures`` is met since the bias block was sized for
       mismatch (L14).
   * - L10
     - "input not quiet" hid "offset out of range" when a slicer's offset
       passed the trim range.
     - medium
     - The same side at both ends is "offset out of range", a density
       between 10% and 90% at an end "input not quiet", the reversed sides
       "trim polarity".
     - In place: logic bench cases ``offset_out_of_range``,
       ``input_not_quiet`` and ``trim_polarity``.
   * - L11
     - A CTLE resistor fault is measured and followed by the model, so it
       moves no model row.
     - medium
     - The model-row fault scales the gain stage's loads so that the limit
       passes the thr DAC's reach.
     - In place: fault ``gain_load`` (loads three times their value) lifts
       the largest class level past 0.8 of the thr DAC's full scale, so
       ``class_level_margin`` fails at three corners on the patched copy.
   * - L12
     - The mismatch bench let the logic calibrate on a chord through trim
       -31, 0 and +31, up to 6 mV off the bent trim, at a 2 ps step.
     - high
     - The trim table is refined until every code the logic visits is
       measured on the transistors; the offset after trim is searched at
       1 ps, where ramps through the threshold agree within 0.25 mV with
       ramps at 0.5 ps (design notes).
     - In place: the mismatch bench at every corner (rows
       ``slicer_offset_trimmed``, ``cal_failures``); offset after trim 2.6 to
       4.7 mV in the clean-clone run of fa911aa. Unmet: its cost (12.7 to
       16.0 CPU-minutes a corner against 12 in that run) stands in
       ``signoff/pending``.
   * - L13
     - The current trim leaned on the StrongARM's integration: the largest
       steps sat at the sign change and the reach spread 1.23 times over the
       corners.
     - high
     - A trim pair inside the StrongARM driven by two R-2R ladders, whose
       step is set by resistor ratios and the ratio of the pairs' gm; the
       ladders take part of the input common mode.
     - In place: slicer bench rows ``slicer_trim_step`` and
       ``slicer_trim_rises`` (sign change, 1 to 2, the carry into bit 4 and
       the top code) at every corner; fault ``trim_sign`` fails
       ``slicer_trim_rises`` on the patched copy.
   * - L14
     - The bias block's 4- and 16-fin core spread the front end's tails by
       tens of percent between seeds and put one seed's slicers out of the
       trim's reach.
     - high
     - Bias core and mirrors sized for mismatch; the seed at ss_0p665v_m40c
       explained in the design notes.
     - In place: the mismatch bench prints the spread of the CTLE and gain
       tails and of the slicer common mode; rows ``cal_failures`` and
       ``thr_reach_failures`` at every corner.
   * - L15
     - The offset budget was dominated by the slicer and the CTLE tails, and
       the pending reasons did not match the netlist.
     - medium
     - A per-device offset budget in the design notes; CTLE and gain tails
       as stacks of three; pending reasons rewritten from measurements.
     - In place: the budget table in the design notes. Unmet: ``trim_range``
       (4.5 sigma) stands in ``signoff/pending`` with its analysis.
   * - L16
     - The model's eye was compared with the transistors' at each one's best
       phase, so a model timing error did not show.
     - high
     - The transistor eye at the instant CLK and CLKB rise at the slicer
       pins, the model's at its own phase; the distance of the transistors'
       eye centre from the model's phase as its own row. Both eyes still use
       the model's slicer tables for their thresholds, so a table error still
       cancels; the lane's error count is the check on the thresholds.
     - In place: rows ``model_eye_agreement`` and ``model_phase`` at every
       corner, ``model_phase_wires2x``; the kickback notch that moves the
       scan's tallest phase is in the design notes.
   * - L17
     - On the specification's channel the limiter hides the model's linear
       part.
     - high
     - ``benches/parts/long_channel.sp``, 24 sections (21.4 dB at 8 GHz), and
       bench ``lane_long`` at typical, trained on the model on that channel.
     - In place: rows ``long_channel_errors``, ``long_channel_bits`` and
       ``long_channel_model_agreement``, stretch rows for its eye, DFE-off
       eye, phase and loss.
   * - L18
     - The cal residual could not fail: the device model has no
       drain-to-source capacitance and the legs cancel, so only leakage
       reached the slicers, and the model's cal leak was a typed zero.
     - medium
     - 0.024 fF a finger across every cal gate, scaled by wirefactor; the
       residual per leg with its own row; the model's cal leak measured at
       the corner by an AC run with cal high against cal low.
     - In place: rows ``cal_residual`` and ``cal_residual_leg`` at every
       corner (0.22 to 0.52 mV and 0.14 to 0.28 mV in the runs of the design
       notes); ``cal_leak`` in every model parameter file.
   * - L19
     - No case reached the calibration or training time-out.
     - medium
     - Cases ``cal_timeout`` and ``train_timeout``, each expecting its cause,
       slicer and cycle count. They showed every time-out firing one word
       clock late, which is mended.
     - In place: ``logic_bench_failures``; the logic fault
       ``training_timeout`` (a training time-out that never fires) fails it.
   * - L20
     - PRBS.ERRORS at DONE held the training's own errors (10,393).
     - high
     - A release phase after training, then HOLD clears the count and keeps
       lock.
     - In place: case ``prbs_count_at_done`` (0 at DONE, 1 after one flipped
       bit); mutant ``count_kept_at_hold``.
   * - L21
     - A CTRL write switched the PRBS select, and a lost lock in training
       was reported as a time-out.
     - high
     - PRBS_SEL in its own register, refused while busy; PRBS_CLEAR ignored
       while the sequencer or scan runs; a lost lock in TRAIN stops with
       "no lock".
     - In place: cases ``margin_scan_prbs31``, ``prbs_clear_in_training``
       and ``lost_lock_in_training``, each failing on the old RTL and on its
       mutant (design notes).
   * - L22
     - The margin case compared registers the scan never writes, and the
       reset test never read over APB.
     - medium
     - The margin cases compare the slice's pins with the trained codes; the
       reset test reads every address and the margin table and counts
       unknown bits of PRDATA and PSLVERR.
     - In place: ``logic_bench_failures`` and ``logic_reset_unknown``;
       mutants ``margin_mux_left`` and ``unreset_cycles_levels`` fail them.
   * - L23
     - The budget copied the lane's energy and a latch delay.
     - low
     - ``model/budget.py`` sums block benches' currents and delays from a
       sign-off run and prints the lane's figures beside its own.
     - In place: ``make budget`` after ``make signoff``; its figures against
       the lane's in the README.
   * - L24
     - CI took 55 minutes: the lane's block runs and the mismatch bench's two
       workers were the critical path.
     - high
     - Breakpoint-free sources, a shorter record and clock run, the level-1
       scan in the demux bench; every bench prints its CPU time and
       ``make cputime`` tables it.
     - In place: the README's clean-clone time and CPU table. The clean-clone
       run of fa911aa took 29.9 minutes and 219.9 CPU-minutes. Unmet: the
       lane (10.0 to 11.1 CPU-minutes a run) and mismatch (12.7 to 16.0 a
       corner) budgets stand in ``signoff/pending``.
   * - L25
     - The lane's eye included the channel's start-up from the idle level.
     - medium
     - The transmitter sends the 24 PRBS7 bits that precede the compared ones
       from the start of the run, and the model's eye sees the same bits;
       each lane run prints the model's steady-state eye and the difference.
     - In place: ``model_history_pct`` and ``model_steady_eye_mv`` in every
       lane run; rows ``inner_eye_height`` and ``model_eye_agreement``.
   * - L26
     - A thr sign change settled in about 40 ns at ss_0p665v_m40c, while
       training counts decisions about 6 ns after a code change.
     - high
     - One array of thr units on a gate line held at dacref through 1 kohm
       and 100 fF at every code, with two sign switches at the unit drains
       and a dummy node that balances the cascodes' load. The DAC reference
       runs at 600 uA so that the lines power up within the lane's settle.
       The model reads the measured settling and asserts that each counted
       decision comes later.
     - In place: rows ``thr_settling``, ``dac_disturbance`` and
       ``dac_power_up`` at every corner (``benches/dac_settling.sp``);
       ``thr_settle_ns`` in the model's parameters, with the planted patch
       ``tests/faults/settle_window_short.patch`` and the known-answer tests
       in ``tests/test_model_eye.py``.
   * - L27
     - Each trim gate sat behind about 90 kohm with 200 fF, about 18 ns.
     - medium
     - No gate capacitor and 4-fin sign switches, so a swing from -63 to +63
       settles within a step in under 1 ns.
     - In place: row ``trim_settling`` at every corner, and
       ``trim_settle_ns`` in the model's assertion.
   * - L28
     - The slicer bench held its inputs at 0.52 V at every corner.
     - medium
     - The bench's inputs follow the output common mode of the front end at
       rest at the corner (0.46 to 0.59 V), which it prints.
     - In place: rows ``slicer_trim_step``, ``slicer_trim_rises`` and
       ``slicer_thr_rises`` at every corner; ``slicer.slicer_cm_v``.
   * - L29
     - trim_range was called out of reach, but no attempt had more than 31
       codes.
     - high
     - A 14-fin trim pair and a sixth magnitude bit with half the step, so
       trim is 7 bits through the slicer, the logic, the models and the
       mismatch bench. The tail grew from 32 to 40 fins to keep thr 126 and
       127 apart.
     - In place: rows ``trim_range``, ``slicer_trim_step`` and
       ``slicer_offset_trimmed`` at every corner. ``trim_range`` reads
       4.29 sigma at ss_0p665v_m40c and 4.95 to 6.00 elsewhere (clean-clone
       run of 99a943c); the miss at ss_0p665v_m40c stands in
       ``signoff/pending`` after this fourth attempt.
   * - L34
     - trim_range divided by the RMS of 64 thresholds from 16 seeds, and the
       reach's ends were found to about 4 mV.
     - medium
     - The offset sigma is predicted from the stated per-device sigma and
       every drawn device's sensitivity, measured with a shift of three of
       its sigmas on a nominal copy; the sample's RMS is printed beside it.
       Every side of the reach that can be the least is searched again at
       1 ps, like the offset after trim.
     - In place: row ``trim_range`` at every corner, with
       ``mismatch.offset_sample_sigma_mv`` beside it; the known-answer test
       ``test_predicted_sigma_from_known_sensitivities`` in
       ``tests/test_mismatch.py``.
   * - L35
     - In the test fixture the weakest reach lay on the low side, so a reach
       from the low side alone passed.
     - low
     - A case whose weakest side is the high one, with the weak slicer first
       and last.
     - In place: ``test_the_weaker_high_side_sets_the_reach_wherever_it_lies``
       in ``tests/test_mismatchbench.py``.
   * - L36
     - Lock came before training at h1 = 0, so a channel whose eye only the
       DFE opens (h1 199 mV, main cursor 181 mV) ended in "no lock".
     - high
     - A lock search: at each lock time-out h1 steps up by H1_STEP (16, under
       half the 33 codes of h1 that lock on that channel) to full scale, and
       training starts from the h1 that locked.
     - In place: cases ``dfe_only`` (HOLD, thr_H within one code of the
       model's midpoint) and ``no_lock`` (FAIL exactly 9 x LOCK_TIMEOUT after
       LOCK); mutant ``lock_timeout_doubled``.
   * - L37
     - CTRL = 0xC dropped lock under the margin scan, and points measured
       without lock read 0 errors.
     - high
     - A registered PRBS_CLEAR is held back while the sequencer or scan
       runs; a point measured without lock reads 0xFFFF.
     - In place: cases ``margin_start_with_clear`` and ``margin_unlocked``;
       mutants ``clear_with_start`` and ``prbs_clear_busy``.
   * - L38
     - BOOST, TRIM, THR_E and THR_O took writes while a sequence ran.
     - medium
     - They return PSLVERR and change nothing while a sequence or scan runs.
     - In place: cases ``busy_write_boost``, ``busy_write_trim``,
       ``busy_write_thr_e`` and ``busy_write_thr_o``.
   * - L39
     - A training time-out on the release's last word set DONE and FAIL.
     - medium
     - Every path to FAIL clears DONE.
     - In place: case ``timeout_at_release``.
   * - L40
     - A doubled lock time-out and a settle short of the word-value register
       passed the bench; the scan left its errors in PRBS.ERRORS; a new
       PRBS_SEL in HOLD kept the old lock.
     - medium
     - no_lock counts the time-out exactly; a case with SETTLE_WORDS = 0; the
       scan clears the count when the trained codes return; a PRBS_SEL change
       relocks.
     - In place: cases ``no_lock``, ``settle_zero``, ``count_after_scan`` and
       ``prbs_sel_in_hold``; mutants ``lock_timeout_doubled`` and
       ``settle_short``. ``training_time`` is unchanged, because the
       specification's channel locks at the first attempt.
