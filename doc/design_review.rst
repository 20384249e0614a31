Design review
=============

The plan was reviewed by reading, before any circuit was designed, and a
second reading of the plan and the specification followed (rows S1 and S2). Each finding is
kept below with the case that fails, its severity, the fix, and the run that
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
     - Pending: logic bench cases with reset codes far from the model's.
   * - R4
     - A 7-bit thr DAC cannot reach the (1,1) data level.
     - high
     - thr is 8 bits sign-magnitude at about 3 mV a step, sums saturate, and
       a level beyond full scale stops with "threshold out of range".
     - In place: the lane measures the slicer threshold against code on the
       transistors at every corner. Pending: the model bench's class levels
       and the logic case.
   * - R5
     - An NMOS shunt switch cannot silence a live input during calibration.
     - high
     - cal opens a series transmission gate and closes a shunt transmission
       gate to vcm; the link partner holds electrical idle.
     - In place by hand: ``benches/cal_residual.sp`` reads under 5 mV at
       every corner (datasheet). Pending: the logic case "input not quiet".
   * - R6
     - Unstaggered demux clocks cost about 580 ps of latency.
     - medium
     - Each demux clock has its own fixed delay to the 8 GHz source, the
       same at every corner.
     - In place: ``lane.latency_ns`` and the first level's sampling
       position at every corner. By hand: ``benches/demux.sp`` margins at
       every corner (datasheet).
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
     - Open and pending. ``benches/frontend_offset.py`` at tt_0p700v_25c
       (16 seeds, cal high, 200 mV of live data at the pads) gives an offset
       of 15.4 mV sigma and 31.9 mV worst at the slicer input from the CTLE,
       gain stage and bias alone. The slicer's own pair (8 fins a side) adds
       about 15 mV sigma by the threshold sigma of the limits file, not yet
       simulated. Against the trim's 64 mV at typical and 50 mV at
       ff_0p735v_m40c that leaves about three sigma, so some lanes cannot be
       trimmed. The mismatch bench must include these devices.
