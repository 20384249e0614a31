Design notes
============

Each entry is a design failure met on the way, with its cause and the fix
that is now in the sources.

Board channel
-------------

Input match of the ladder
   The first cut put all of a section's shunt capacitance at its output, so
   the ladder's input saw a bare series inductance and SDD11 was -13.9 dB at
   20 GHz. The 27 fF to ground and 3 fF between the legs now sit at each
   section's input, which gives -17.8 dB or better to 20 GHz.

Rounded element values
   Rounding the fitted values to two digits moved the loss from 14.25 to
   14.43 dB. The 2.5 GHz and 12.5 GHz skin branches were retuned to give
   14.26 dB.

Capacitance of a short ladder
   The whole board's loss sits in a ladder only about 50 ps long, so the
   dielectric branches carry most of the capacitance. The base capacitance
   of a section had to drop from 80 fF to 33 fF (odd mode) to stay near
   50 ohm per leg.

Front end
---------

Resistor-into-diode bias
   A resistor into a diode gave a current that tracked neither temperature
   nor process. The front end's DC gain fell to 3.7 dB at ss_0p665v_125c and
   the gain-stage limit spread from 250 to 338 mV. A weak-inversion beta
   multiplier (current proportional to temperature over R) holds the DC
   gain at 5.5 to 6.1 dB at every corner.

Bias start-up
   With a kick start-up alone and four slicers on nbias, the operating point
   failed at ff_0p735v_m40c. A 2 Mohm resistor from vdd to the core diode
   node removes the zero-current solution.

Gain stage too hot
   With one tail, enlarging the pair for headroom raised the gain to 8.2 dB.
   Two tails with 40 ohm of degeneration bring it back to 6.2 dB.

AC runs with real slicer loads
   Slicers in reset had no operating point, and a failed AC run silently
   printed the previous code's figures again. The AC bench now clears its
   vectors before each run, uses ``rshunt=1e9`` and holds the slicers in a
   decided state.

Slicer
------

DAC sources on the StrongARM tail
   The tail rose to 0.1 to 0.2 V, so the nbias-gated sources lost their
   drive and thr +64 moved the threshold by 6 mV only. The DACs now have a
   path of their own.

DAC behind its own clocked foot
   The foot floated up during precharge, and the stacked units' switching
   charge swamped their DC current (first step 7.5 mV, full scale 162 mV).
   The operating point also failed at typical. The arrays now conduct all
   the time.

Always-on DAC straight into the integrating nodes
   Precharge drooped to 0.54 V at 80 uA, and the slicer never decided 1
   above code 32. Most of the DAC current is now dumped to vdd while clk is
   low.

Clock-gated steering
   With a clk-gated steering switch, or a dump turned off by the inverted
   clock alone, the DAC current arrived after integration was over and full
   scale was 72 to 87 mV. A static cascode with its gate at vdd and a dump
   gated by the local inverted clock, in a 1:4 ratio, fixed it.

Class levels beyond the thr DAC
   The gain stage limited at 244 to 309 mV differential at the slicer input
   over the corners, and a long run sits close to that limit. With its units
   biased from the bias block, the thr DAC reached only 217 mV at code 127 at
   ff_0p735v_m40c. At tt_0p700v_25c and ss_0p665v_125c the threshold reached
   about 296 and 401 mV at code 112, and at code 120 the slicer did not settle
   on 1 anywhere up to 650 mV. The bias block's current rises with
   temperature, while the clocked input pair is strongest at ff_0p735v_m40c,
   so the threshold at a given code spread by 1.8 times over the corners.

   The thr units now take their bias from a 39 kohm resistor to vdd into an
   eight-fin diode. It gives 1.4 uA a fin at typical, 1.7 uA at
   ff_0p735v_m40c, where the pair is strongest, and 1.2 uA at
   ss_0p665v_125c. Trim keeps the bias block's reference. The gain stage's
   tails carry 0.36 mA instead of 0.6 mA, and R1 rises to 150 ohm to hold the
   output common mode.

   .. list-table::
      :header-rows: 1

      * - Corner
        - thr +127, -127
        - thr +64, +96
        - Limit, before and now
        - Limit over the smaller full scale
      * - tt_0p700v_25c
        - 257.2, -256.3 mV
        - 113.2, 171.2 mV
        - 277.2, 170.6 mV
        - 0.67
      * - ss_0p665v_125c
        - 313.2, -307.8 mV
        - 130.2, 200.7 mV
        - 308.8, 201.1 mV
        - 0.65
      * - ss_0p665v_m40c
        - 243.2, -241.8 mV
        - 101.2, 158.2 mV
        - 207.3, 125.9 mV
        - 0.52
      * - ff_0p735v_m40c
        - 205.2, -204.3 mV
        - 99.2, 146.2 mV
        - 243.9, 148.6 mV
        - 0.73

   Thresholds are from a slow ramp of one slicer's input per code (0.5 mV a
   cycle, common mode 0.5 V, the bias block on nbias) in decks run by hand for
   this note and not kept, read where the slicer decides 1 on every later
   cycle. At ss_0p665v_125c the decisions alternate
   over up to 6 mV below that point at the top codes. The limit is the output
   at +-400 mV differential at the pads in a DC sweep of termination, bias,
   CTLE, gain stage and four slicer loads, as in ``benches/frontend_ac.sp``.
   Boost 0 and 7 give the same limit. The front end's DC gain fell by about
   2.2 dB (3.3 to 4.0 dB in ``benches/frontend_ac.sp``), its peaking at each
   boost moved by under 0.1 dB, and the slice draws 0.38 mA less at typical.
   With 300 bits of PRBS7 through the channel at boost 7 into the front end
   and four clocked slicers (also by hand), the inner eye at the slicer input against zero
   thresholds is now 240 mV at ss_0p665v_m40c and 273 mV at ss_0p665v_125c
   (379 and 365 mV before).

   Codes 124 and 127 still lie within 1.5 mV of each other at every corner,
   and code 124 is up to 1 mV higher at three of them, because bits 0 and 1
   add less current than the charge on their switched unit nodes takes away.
   With the 0.15 fF wire loads on those nodes removed, every step from code
   116 to 126 rose at ff_0p735v_m40c, so this is left to the sizing of the
   DAC units.

CTLE peaking range wider than the corners allow
   The boost-0 zero (R3 with C1 at 46 fF) moves with rfactor times cfactor,
   so boost 0 fell to 2.69 dB at ff_0p735v_m40c, and boost 7's switched
   capacitors pushed the peaking to 10.21 dB at ss_0p665v_m40c, both outside
   the 3 to 10 dB the CTLE is sized for. C1 is now 56 fF and the switched
   capacitors 26, 52 and 104 fF, with the switches scaled to keep their RC.
   The range is 4.2 to 9.0 dB at typical and 3.44 to 9.67 dB over the
   corners, for 1 to 7% less model eye.

Gain stage limit against the new thr DAC
   With the degenerated thr units the thr DAC reached 145 to 220 mV, and the
   largest class level was 0.81 to 0.87 of it (1.03 at ss_0p665v_125c with
   doubled wires, where training stopped with "threshold out of range"). The
   gain stage's tails now carry 0.24 mA (nf 6) and R1 is 270 ohm to hold the
   output common mode, which lowers the limit by a third (115 mV at
   typical). The inner eye falls from about 290 to 190 mV at typical and the
   front end's DC gain from 3.8 to 1.7 dB. The gain stage's tail mismatch,
   which sets much of the front end's offset, falls with it.

Slicer DACs under mismatch
--------------------------

Degenerated units and a shared reference
   The trim units were 1 to 16 fins at 1.67 uA a fin, so the 15-to-16 carry
   had a sigma of 2.4 to 3.6 units, and each slicer's DAC reference was a
   1-fin device. Every unit is now a switch over a source degenerated by an
   ideal resistor (about 115 mV across it), 16 fins a trim unit and 12 fins a
   thr unit, and one drive-replica reference (``slicer_ref``) feeds the four
   slicers. The slicer has 81 devices instead of 86.

Precharge droop made the trim grow steeply
   With a 32-fin dump the cascode's share of the DAC current pulled the
   integrating node about 60 mV low at full trim, and the top trim step
   reached 9.7 mV. A 64-fin dump, which leaves a ninth of the current on the
   node, made the trim nearly linear.

The latch set most of the slicer offset
   With 6-fin latch devices the latch gave 12.3 mV and the 16-fin pair
   9.7 mV of the 19.3 mV seen over 16 seeds. The latch is now 12 fins.

A clock-gated cascode cut the DAC gain tenfold
   A cascode gated by clk turned on only after the pair had discharged the
   integrating nodes. The cascode's gate stays at vdd, with the dump on the
   local inverted clock.

Kick through the shared reference
   Without decoupling on each slicer's unit gate lines, the unit drains
   kicked the gates every cycle, and the kick reached the shared reference
   through the decode switches. The DAC's full scale then depended on the
   number of slicers on the reference and their codes (thr +127 read 189 mV
   with seven slicers on it and 145 mV with nine). 50 fF on each gate line
   keeps the kick local. The static currents had carried only half the full
   scale, so the thr and trim unit resistors were halved.

The top codes saturate
   At full thr current the 8-fin cascode leaves the degenerated units in
   triode, so codes 126 and 127 reach the same threshold at three corners. A
   16-fin cascode raised the gain 1.5 times and pushed ss_0p665v_125c's top
   code beyond 600 mV. Before the gate lines were decoupled, a trim with 1.5
   times its first current went flat between codes 15 and 16 at
   ss_0p665v_125c. The thr top codes stay open in ``signoff/pending``.

Operating-point search needs source stepping
   The first Newton iteration and gmin stepping hit singular matrices on the
   model's internal nodes at ss_0p665v_m40c. ``noopiter gminsteps=0``
   converges, and the threshold search now starts from an operating point
   with the clock low instead of a 3 ns power-up, which cut its cost from
   139 to about 50 CPU-seconds.

Mismatch bench
--------------

Trim range against the total offset
   With cal high the front end leaves 8 to 18 mV rms at the slicer inputs and
   the slicers add about as much, 19 to 26 mV in all. The trim reaches 42 to
   53 mV under mismatch, so one seed at ss_0p665v_m40c stops with "offset
   out of range". The trim's full scale must roughly double, or the front
   end's offset come down.

Bias block mismatch spreads the front end
   The beta multiplier's core has 4- and 16-fin devices, whose threshold
   sigma (about 17 mV) is comparable to the 46 mV across its resistor. At
   typical nbias is 0.307 V for seed 1000 and 0.450 V for seed 1001, and the
   long-run levels at the slicer range from 52 to 218 mV, so many H slicers
   cannot reach their own seed's levels. The core needs larger devices.

Slicers settle for two cycles after an operating point
   With one discarded cycle, a slicer at trim 31 decided 9 mV away from its
   threshold; two, four and eight discarded cycles agreed within one
   bracket. The bench discards two.

No truncation error from the OSDI model
   The step stays at its maximum, and the thresholds move with about the
   square of the step (up to 5.0 mV at 2 ps against 0.5 ps, 1.8 mV at 1 ps).
   The bench keeps 2 ps for its cost and says so beside the step.

DFE loop
--------

Loop too slow with doubled wires
   At ss_0p665v_125c with doubled wires the loop took 66.7 ps, and the even
   latch closed on a half-swung output whose keepers turned four bits back.
   The select decode drove eleven fins of pass-gate gates through a 1-fin
   pull-up (35 ps), and the latch raised q through a 1-fin keeper. The
   decode is now one AOI stage and an inverter with 4-fin drivers, the SR
   latch stages are 4 fins, and the latch has a 5-fin input pair and 2-fin
   pull-ups. The loop is 52 ps there, and the dfe has 110 devices instead
   of 118.

Mux switching kicks the slicer through the SR latch
   A faster loop moved the select change into the slicer's evaluation at the
   slow corners, and the step reached the StrongARM output through the SR
   latch's input overlap, so the slicer tended to repeat its last decision.
   A 45 aF capacitor from each SR output to the opposite slicer output
   equals that overlap and makes the step common mode. A PMOS used for the
   same balance made the operating point fail at ff_0p735v_m40c.

dfe bench codes follow the DAC
   The dfe bench keeps one thr code at every corner, and each DAC change
   moved its thresholds out of the window its data leave (21 errors at
   typical with met timing at code 56 on one version, no transitions at
   ss_0p665v_125c at code 64 on the next). The bench now uses code 56 with
   h1 = 70 mV and a 50 mV main cursor, about 40 mV either side of thresholds
   of 62 to 81 mV.

Clock path
----------

Duty cycle snapped to the time step
   The first duty measure read 49.60% at every corner because it counted
   samples above vdd/2 on a 0.5 ps step. It now credits each step with the
   share of it spent above vdd/2 on a straight line between its points.

Trip point below vdd/2
   Inverters with equal fins trip 12 to 17 mV below vdd/2, which gave 49.6 to
   49.7%. A 5:4 ratio everywhere overshot to 50.2 to 50.8%. The driver and
   the first two receiver stages keep 5:4, and the output buffer has equal
   fins.

Real loads moved the duty
   The real slicer loads pushed the duty to 50.9% at typical and 51.3% at
   ss_0p665v_125c, because the duty error equals the skew between clk and the
   inverse of clkb. A cross-coupled N4/P4 pair placed directly on clk and
   clkb, behind N12/P12 buffers, brought it back within 0.25%.

Operating point at -40 C
   With slicers and latches loaded, the operating point failed at both -40 C
   corners. The clock bench now ramps its supplies over 200 ps from ``uic``
   and measures from 10 ns on.

Clock bench length
   The clock bench ran 20 ns and measured from 10 ns. Runs of its decks at
   tt_0p700v_25c, ss_0p665v_m40c, ff_0p735v_m40c and ss_0p665v_125c with
   doubled wires gave the same duty within 0.01% and insertion within
   0.05 ps from 4 ns on, so it now runs 10 ns and measures from 6 ns.

Demux
-----

Level-1 clock phase
   The ck4 edge was first placed 10 ps before mid-bit, on the assumption that
   the clock buffer delay would centre the sample. Setup and hold were 37.5
   and 72 ps at ss_0p665v_125c, because the latch's own setup time moves the
   sample about 17 ps earlier. The edge now sits 192.5 ps after a data
   change, from the measured margins.

Lag between levels
   With 60 ps between a level's clock and the next, setup at levels 2 and 3
   was only 10 ps at ss_0p665v_125c (31 ps clock to output plus setup). 85 ps
   gives 40 ps, and hold stays above 180 ps at ff_0p735v_m40c.

Kit flip-flops under the default solver
   Eight kit DFFs with their parasitics took 55 s for 0.3 ns under the
   default sparse solver and 1.9 s with ``.options klu``.

Setup scan with one clock a copy
   Thirty-five ``demux_stage`` copies, each with its own ck4 offset, kept
   ngspice at steps far below 1 ps and had not finished after 10
   CPU-minutes. Two clocks whose period is 5 ps longer than two bits slide
   every edge by 2.5 ps through the bit, so four copies give the level-1
   setup and hold in about 50 CPU-seconds, inside the lane bench.

Demux margin search cost
   Bisecting each level's clock shift took about 18 whole-demux transients
   with the kit's flip-flops, over 15 CPU-minutes. One 6 ns transient now
   gives each level's time to spare, less the stage's setup and hold from the
   scan.

Lane bench
----------

Gear integration with the board channel
   With ``method=gear`` the lane's transient operating point failed at the
   channel's nodes. The default trapezoidal method converges, so the lane
   decks keep it.

Operating point of the whole lane
   Four slicers, the latches and the cross-coupled clock stages together had
   no operating point: gmin stepping, source stepping and the transient
   operating point all failed, even with the channel left unconnected. Every
   lane deck now starts from a 200 ps supply ramp with ``uic`` and lets the
   bias, vcm and the clock wire's self-bias settle for 3 ns before the first
   bit.

Pulse response against a drifting base
   The channel's step response still rises nanoseconds after the idle level
   arrives, so a base level taken before the pulse drifted under the
   response. Each pulse run now holds a second copy of the path without the
   pulse, and the response is half their difference.

Flight time at closed pads
   The pads' eye is closed by the channel, so the first zero crossing at the
   pads came 0.38 ns after the first edge sent should have arrived: an
   isolated 1 after six 0s never crosses zero there. The flight time is now
   the median delay of clean edges (three equal bits before, two after),
   found near the delay that best correlates the pads with the bits sent.

Solver time of the whole lane
   Under the default sparse solver the lane advanced about 55 ps a minute.
   ``.options klu`` made it about 13 times faster.

Threshold ramp cost
   A ramp of 400 clock cycles on thirteen slicers took more than 15 minutes
   on a loaded machine. The lane now measures a few thr codes about the
   planned codes for +h1 and -h1, on a ramp of 1 mV a cycle that spans h1
   and 25 mV more.

Memory of the lane decks
   Each lane ngspice kept every node and took 3.7 GB, and eight corners in
   parallel ran the machine out of memory. The decks now ``.save`` only the
   vectors they write, about 60 MB a run.

Demux phase with doubled wires
   With ck4 at the typical centre (245 ps after the source edge), the
   sign-off run of commit a3d45a5 gave 98 errors in 408 bits at
   ss_0p665v_125c with wirefactor 2: the clock wire's insertion rose from
   59.6 to 84.4 ps, the retimed streams changed later, and the first level
   sampled 0.2 to 28 ps after a change, inside its setup time. Over all
   eight runs the sample fell 0.2 to 79 ps after a change, against a window
   of about 57 ps either side of the typical centre in the demux bench
   (setup 54 to 60 ps and hold 57 ps at ss_0p665v_125c, typical and
   ff_0p735v_m40c, run by hand). The three demux clocks now come 30 ps later.
   ``signoff sim`` of the lane then gave 0 errors in 408 bits at
   ss_0p665v_125c with wirefactor 2 (sample 20.0 to 57.6 ps after a change)
   and at ff_0p735v_m40c (101.7 to 109.0 ps).

Cost of a lane run
   The first lane's bench cost 55 to 60 CPU-minutes a run: eight transient
   pulse runs of the front end, one per boost, then 33.5 ns of whole lane at a
   1 ps step. With eight runs at once the lane alone needed an hour of eight
   cores. The block figures now come from one DC sweep and eight AC runs of
   the front end behind the channel (about 17 CPU-seconds), a threshold search
   on the slicer and a 4.5 ns clock run. The transmitter starts 2 ns before the
   3 ns settle ends, so the flight time overlaps it, 266 bits are sent (258
   compared) and the record ends 4.2 ns after the last bit. The whole lane
   bench, model steps included, took 15.4 CPU-minutes (14.2 minutes of
   wall time) at tt_0p700v_25c on commit 30e1927 (``signoff sim
   signoff/agrrx.toml lane --corner tt_0p700v_25c --at wirefactor=1.0``).

Time step of the lane
   The same 272-bit lane at tt_0p700v_25c (boost 7, every code 0, with the
   kit flip-flops) gave an inner eye of 416.8 mV and 0.864 UI at a 1 ps
   maximum step and 415.8 mV (0.24% less) and 0.864 UI at 2 ps, with the same
   latency to 0.2 ps and energy to 0.1%. The 2 ps run cost 1037 CPU-seconds
   against 1578. On a 32-bit run a 3 ps step moved the slicer input by up to
   6.1 mV (1.06 mV rms) from the 1 ps run, more than 1% of the eye, against
   3.6 mV (0.55 mV rms) at 2 ps. The lane runs at 2 ps.

Silent end of a transient
   A 5 ps maximum step ended the lane's transient at 0.89 ns of 9.5 ns with
   exit code 0 and no message in the log. Every transient deck now checks
   that its record reaches the stop time, and a netlist line that ngspice
   ignores fails the run.

Kit flip-flops in the lane
   The sixteen extracted ``DFFHQNx1_ASAP7_75t_L`` cells of the gearbox
   register carry 786 parasitic elements each and took about 40% of the lane's
   run time (6.5 ns of lane: 177 CPU-seconds without them, 292 with them, on
   a loaded machine). The demux output is stable for a whole word clock
   between the ck1 edges, so the flip-flops checked nothing but their hold
   time. Each output now carries the flip-flop's 0.59 fF D pin, the bench
   reads the word in the middle of its stable time, and it prints the shortest
   time an output holds after ck1 (``gearbox_hold_ps``, against the cell's
   hold time of under 2 ps in the typical Liberty) and the time left before
   the next edge (``gearbox_setup_ps``).

Logic and model
---------------

The model on channels it was not run on
   The model is composed from the blocks' own responses and never fitted to
   the lane's eye, so it must hold on other channels too. Two copies of
   commit d5695df were run by hand with ``signoff sim signoff/agrrx.toml lane
   --corner tt_0p700v_25c --at wirefactor=1.0``, each with the board channel
   changed: 20 loss sections instead of 16 (17.8 dB at 8 GHz), and a 75 ohm,
   40 ps stretch in each leg after the eighth section (14.9 dB, with
   reflections). Both gave 0 errors in 258 bits. The model's eye height on
   the lane's bits was 198.9 against 209.3 mV on the transistors (5.0%) on
   the longer channel, where the DFE lifts the eye from 191.9 mV with zero
   thresholds, and 267.4 against 290.6 mV (8.0%) with the reflection.

Training window against the PRBS7 period
   With TRAIN_WORDS at 4 a training window held 128 bits, one more than the
   PRBS7 period, so each phase saw about half of a class's bits and the same
   half again in later windows. Sign-sign LMS settled on the median of that
   half, and the logic bench's case with the reset h1 far above the level
   trained thr_H two codes from the model's midpoint. A window now holds 8
   words, two whole periods.

Level at the last reversal
   A level freezes on its last reversal, at one of the two codes it dithers
   between, so (s+d)/2 could land up to two codes from the midpoint of the
   class means (thr_eh -1 against 1 with the typical parameters). The
   sequencer now keeps the sum of the two codes of the last pair for each
   level and rounds a quarter of the two sums, and the case passes.

Length of the model's response
   The symbol response was first kept for 48 UI, where the skin-effect tail
   is still 0.44 mV and falls by 1/e in about 30 UI, so about 13 mV of tail was
   dropped from every long run. It is now kept for 112 UI, under the PRBS7
   period.

Rounding on the response grid
   At one phase in 64, the model's last tap fell 5e-13 samples past the end
   of the record and was dropped, which moved that phase's eye by 0.4 mV and
   the chosen phase by one grid step. Positions within 1e-6 of a grid point
   now count as on it.
