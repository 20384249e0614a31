agrrx datasheet
===============

agrrx receives one NRZ lane at 16 Gb/s. The analog slice (``rx_lane``)
delivers sixteen bits at 1 GHz, and the logic (``rx_logic``) makes the 32-bit
word at 500 MHz, calibrates and trains the slice and holds its codes. The
slice runs from one 0.7 V supply. Its 8 GHz half-rate clock arrives
differentially at the clock driver, and the three demux clocks arrive at their
own fixed delays to it. The analog slice is pre-layout; the logic is placed
and routed by the kit's stock OpenROAD flow. Each figure below says whether
it comes from transistor-level ngspice runs on the ASAP7 predictive models
(schematic), from the real-number model, or from the routed logic with the
parasitics that the flow extracted (extracted), and names the run that made
it.

Pins of ``rx_lane``
-------------------

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Pin
     - Direction
     - Function
   * - ``padp``, ``padn``
     - in
     - Line inputs, 50 ohm per leg to the internal common mode (0.45 V at
       typical)
   * - ``ckp``, ``ckn``
     - in
     - 8 GHz half-rate clock, rail to rail, complementary
   * - ``ck4``, ``ck2``, ``ck1``
     - in
     - Demux clocks at 4, 2 and 1 GHz, rail to rail
   * - ``d0`` to ``d15``
     - out
     - Received bits in time order (``d0`` the earliest), valid after the
       rising edge of ``ck1``
   * - ``boost2`` to ``boost0``
     - in
     - CTLE boost code, 0 (least peaking) to 7
   * - ``cal``
     - in
     - High opens the series gates to the pads and ties the CTLE inputs to
       vcm, for offset calibration
   * - ``trim_XY6`` to ``trim_XY0``
     - in
     - Offset trim of slicer XY (``eh``, ``el``, ``oh``, ``ol``),
       sign-magnitude, bit 6 the sign
   * - ``thr_XY7`` to ``thr_XY0``
     - in
     - Threshold of slicer XY, sign-magnitude, bit 7 the sign
   * - ``force_e1``, ``force_e0``, ``force_o1``, ``force_o0``
     - in
     - Force the even or odd mux to its H slicer (bit 1) or L slicer (bit 0)
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V +-5% and ground

Every control pin is a static CMOS level. A positive thr or trim code raises
the slicer's threshold, so the slicer decides 1 only when the differential
input exceeds it.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Frequency
     - Rising edge after the 8 GHz source's rising edge
   * - ``ckp``
     - 8 GHz
     - set per corner to the model's sampling phase
   * - ``ck4``
     - 4 GHz
     - 275 ps
   * - ``ck2``
     - 2 GHz
     - 610 ps
   * - ``ck1``
     - 1 GHz
     - 1195 ps
   * - ``clk_demux_i`` of ``rx_logic``
     - 1 GHz
     - 1012 to 1025 ps, 170 to 183 ps ahead of ``ck1`` (Logic)

The demux delays are the same at every corner. The ck4 edge sits 30 ps
later than the point that the demux bench centres at typical (192.5 ps
after a change of the retimed streams), because the clock wire's insertion
rises from 45.7 ps at typical to 84.4 ps at ss_0p665v_125c with doubled wires,
and the streams change correspondingly later; each slower level follows 85 ps
behind the faster one.

Logic
-----

``rx_logic`` is the part a chip team integrates with the slice. It takes the
sixteen demux bits at 1 GHz, makes the 32-bit word at 500 MHz, checks PRBS7
or PRBS31, calibrates the slicer offsets, trains the DFE thresholds and holds
the codes, all under an APB3 register block. It runs on ``clk_demux_i``
(1 GHz) and ``clk_word_i`` (500 MHz), which come from one divider with their
rising edges aligned. ``rst_ni`` is asserted asynchronously and released
synchronously in each clock domain. The RTL is in ``rtl/``, one module a file.

``d0`` to ``d15`` change 17.5 to 30.2 ps after ``ck1`` rises, and
``rx_logic`` is timed for ``data_i`` changing 200 ps after ``clk_demux_i``
rises, so ``clk_demux_i`` rises 170 to 183 ps ahead of ``ck1``. ``ck1``
itself on ``clk_demux_i`` is not a timed case. The figures are the earliest
and latest level-3 output edges after a ``ck1`` edge in the demux bench's
chain run of the clean-clone ``bash .ci/run`` of commit 24bf170 (schematic),
17.5 to 19.5 ps at ff_0p735v_m40c and 28.8 to 30.2 ps at ss_0p665v_125c.
The bench prints the latest as ``clk_to_q_ps_l3``, and the earliest was read
from the same run's record with the bench's own clock-to-output measurement.

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 58

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk_demux_i``
     - in
     - 1
     - 1 GHz, rising edges aligned with ``clk_word_i``, 170 to 183 ps ahead
       of ``ck1``
   * - ``clk_word_i``
     - in
     - 1
     - 500 MHz, also the APB clock
   * - ``rst_ni``
     - in
     - 1
     - reset, active low
   * - ``psel_i``, ``penable_i``, ``pwrite_i``
     - in
     - 1
     - APB3
   * - ``paddr_i``
     - in
     - 12
     - APB3 byte address, word aligned
   * - ``pwdata_i``, ``prdata_o``
     - in, out
     - 32
     - APB3 data; ``prdata_o`` is 0 outside the access phase
   * - ``pready_o``, ``pslverr_o``
     - out
     - 1
     - APB3; no wait states
   * - ``data_i``
     - in
     - 16
     - demux bits ``d0`` to ``d15`` of ``rx_lane``, bit 0 the earliest
   * - ``word_o``
     - out
     - 32
     - received word, bit 0 the earliest
   * - ``lock_o``, ``done_o``, ``fail_o``
     - out
     - 1
     - PRBS lock, sequence in HOLD, sequence failed
   * - ``boost_o``, ``cal_o``, ``force_e_o``, ``force_o_o``
     - out
     - 3, 1, 2, 2
     - slice controls, registered
   * - ``trim_eh_o`` to ``trim_ol_o``
     - out
     - 7 each
     - offset trims, sign-magnitude as the slice's pins
   * - ``thr_eh_o`` to ``thr_ol_o``
     - out
     - 8 each
     - DFE thresholds, sign-magnitude as the slice's pins

Inside the logic every code is two's complement (thr from -127 to +127, trim
from -63 to +63); the outputs convert to the slice's sign-magnitude.

Sequence
~~~~~~~~

CTRL.START runs the sequence below. Every window length counts word clocks.
Each window has three parts: a settle of SETTLE_WORDS plus five words after
the codes change (four words of the logic's pipeline, which are the slice
register, the gearbox, the word register and the checker, and one word for
the registered word values), the measurement of CAL_WORDS or TRAIN_WORDS
words, and one word in which the new codes are decided.

1. Offset calibration, first of the H slicers (both muxes forced to H), then
   of the L slicers, two slicers at a time. cal is high, every thr code is 0,
   and the far end must hold electrical idle. For each slicer the ones
   density is read at trim -63 and at +63. Over 90% at -63 and under 10% at
   +63 is the normal case. The reversed sides stop with "trim polarity", the
   same side at both ends with "offset out of range", and a density between
   10% and 90% at either end with "input not quiet".
2. Trim tracking from 0: one code up when ones outnumber zeros over
   CAL_WORDS words, one down otherwise, until CAL_REVERSALS reversals. The
   better code of the last pair is kept.

   The trim cancels the offset at the supply and temperature where
   calibration ran, and is then held, not tracked. Its reach at +63 is
   110.6 mV at ss_0p665v_m40c and 144.1 mV at ss_0p665v_125c (Slicer DACs),
   so a code that cancels an 80 mV offset (4 sigma) at -40 C gives about
   104 mV at 125 C, an estimate that takes the input pair's offset as fixed.
   A trim set at -40 C and held at 125 C leaves more than the
   specification's 10 mV on a slicer with a large offset, so calibration
   (CTRL.START) is run again once the temperature or supply has moved.

3. Lock: cal and force are released, thr is set to +h1 and -h1 in both
   phases, starting from h1 = RESET_LEVEL.H1, and the PRBS checker restarts
   and must lock within LOCK_TIMEOUT. When it does not, h1 steps up by
   RESET_LEVEL.H1_STEP (at most to 127) and the checker restarts after a
   settle, so that a channel whose eye only the DFE opens still locks.
   "No lock" stands only after the attempt at 127 has timed out. H1_STEP = 0
   leaves one attempt.
4. Training with both muxes forced to H. Each phase trains the class level
   s of bits that follow a 1 and are 1, and the level d of bits that follow
   a 1 and are 0, by sign-sign LMS in alternate windows of TRAIN_WORDS words,
   each one code a window, from h1 + DLEV and h1 - DLEV, with the h1 that
   locked. A level freezes after TRAIN_REVERSALS reversals and keeps the sum
   of the two codes it dithers between.
5. Release: when every level has frozen, force is released and the next
   word sets thr_H = (s + d)/2 and thr_L = -thr_H in each phase (halves away
   from zero). After SETTLE_WORDS plus five words the sequence enters HOLD,
   raises DONE and clears PRBS.ERRORS. Lock is kept, so the count from then
   on holds only errors at the held codes.

The checker's reference runs free after lock, so the expected bits stay known
while training corrupts the data. The checker drops lock only when it is
cleared. A level that must pass +-127 stops with "threshold out of range".
A lock lost in TRAIN stops the sequence with "no lock" at the first word
clock that sees it.

A lock succeeds only while both thresholds lie inside the channel's eye, so
H1_STEP must be smaller than the range of h1 that locks. On the logic
bench's channel whose eye only the DFE opens (main cursor 181 mV, h1 199 mV
at the sampling phase, model at typical) the checker locks for every even h1
from 38 to 70 and for none outside, a range of 33 codes, and H1_STEP = 16 is
under half of it.

A state that has run for its time-out in word clocks ends in FAIL on that
word clock, and FAIL clears DONE, also when the time-out falls on the word
that would have entered HOLD. The calibration timer restarts when the L
slicers' calibration starts, so CAL_TIMEOUT holds for each pair of slicers,
and the lock timer restarts at each h1 step. CYCLES counts the word clocks
from the edge that takes START to the edge that enters HOLD or FAIL. A
calibration time-out of the H slicers, for example, reads CYCLES equal to
CAL_TIMEOUT, and with the reset values "no lock" comes 9 x 512 = 4,608
word clocks after LOCK is entered (h1 of 0, 16, ..., 112 and 127).

.. list-table::
   :header-rows: 1

   * - STATE
     - Name
     - Time-out (word clocks)
     - Fail cause on time-out
   * - 0
     - IDLE
     - none
     -
   * - 1, 2, 3
     - CAL_LOW_END, CAL_HIGH_END, CAL_TRACK
     - CAL_TIMEOUT for each pair of slicers (1024)
     - 4 calibration time-out
   * - 4
     - LOCK
     - LOCK_TIMEOUT (512) for each h1 step, from H1 up to 127 by H1_STEP
       (9 steps, 4,608 in all)
     - 5 no lock, after the last step
   * - 5
     - TRAIN, release included
     - TRAIN_TIMEOUT (6144)
     - 7 training time-out
   * - 6
     - HOLD
     - none
     -
   * - 7
     - FAIL
     - none
     -

The other fail causes are 1 trim polarity, 2 offset out of range, 3 input
not quiet, 5 no lock (a lock lost in TRAIN) and 6 threshold out of range.
STATUS.SLICER names the slicer (0 eh, 1 el, 2 oh, 3 ol) for causes 1 to 4
and 6, and reads 0 for causes 5 and 7. On a calibration time-out it names
the even slicer of the pair, or the odd one when only the even one has
stopped tracking. FAIL releases cal and force and keeps the codes. START
runs the sequence again from HOLD or FAIL.

CTRL.MARGIN_START runs the margin scan from HOLD. All four thresholds move
together by (i - 16) times MARGIN.STEP codes for i from 0 to 32, and the
PRBS errors over MARGIN.WORDS words at each offset go into MARGIN_TABLE. A
point with any word measured without the checker's lock reads 0xFFFF, as a
saturated count does, because the checker counts no errors without lock. After the last point the slice's thr pins return to the THR
codes, and after SETTLE_WORDS plus four words PRBS.ERRORS is cleared with
lock kept and MARGIN_DONE rises, so the count from then on holds only
errors at the held codes.

Registers
~~~~~~~~~

Access RW is read-write, RO read-only and W1P a pulse on writing 1 (reads 0).
A write to an unmapped or read-only address, or a misaligned one, returns
PSLVERR and changes nothing. A read of an unmapped address returns 0 and
PSLVERR. Time-outs, windows, reversals and reset levels are taken when the
sequence starts.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 12 10 10

   * - Offset
     - Register
     - Field
     - Bits
     - Reset
     - Access
   * - 0x000
     - CTRL
     - START / MARGIN_START / PRBS_CLEAR
     - 0 / 2 / 3
     - 0
     - W1P
   * - 0x004
     - STATUS
     - STATE / DONE / FAIL / CAUSE / SLICER / LOCK / MARGIN_BUSY / MARGIN_DONE
     - 3:0 / 4 / 5 / 10:8 / 13:12 / 16 / 17 / 18
     - 0
     - RO
   * - 0x008
     - BOOST
     - BOOST
     - 2:0
     - 4
     - RW
   * - 0x00C
     - CAL_TIMEOUT
     - word clocks
     - 15:0
     - 1024
     - RW
   * - 0x010
     - LOCK_TIMEOUT
     - word clocks
     - 15:0
     - 512
     - RW
   * - 0x014
     - TRAIN_TIMEOUT
     - word clocks
     - 15:0
     - 6144
     - RW
   * - 0x018
     - WINDOW
     - CAL_WORDS / TRAIN_WORDS / SETTLE_WORDS / LOCK_WORDS
     - 7:0 / 15:8 / 23:16 / 31:24
     - 4 / 8 / 3 / 8
     - RW
   * - 0x01C
     - REVERSALS
     - CAL / TRAIN
     - 3:0 / 7:4
     - 4 / 6
     - RW
   * - 0x020
     - RESET_LEVEL
     - H1 / DLEV, signed; H1_STEP
     - 7:0 / 15:8 / 23:16
     - 0 / 96 / 16
     - RW
   * - 0x024
     - TRIM
     - EH / EL / OH / OL, signed
     - 6:0 / 14:8 / 22:16 / 30:24
     - 0
     - RW
   * - 0x028
     - THR_E
     - EH / EL, signed
     - 7:0 / 15:8
     - 0
     - RW
   * - 0x02C
     - THR_O
     - OH / OL, signed
     - 7:0 / 15:8
     - 0
     - RW
   * - 0x030
     - LEVEL_E
     - S / D, signed
     - 7:0 / 15:8
     - 0
     - RO
   * - 0x034
     - LEVEL_O
     - S / D, signed
     - 7:0 / 15:8
     - 0
     - RO
   * - 0x038
     - CYCLES
     - word clocks from START to HOLD or FAIL, saturating
     - 15:0
     - 0
     - RO
   * - 0x03C
     - PRBS
     - ERRORS, saturating
     - 15:0
     - 0
     - RO
   * - 0x040
     - MARGIN
     - STEP / WORDS
     - 7:0 / 23:8
     - 8 / 64
     - RW
   * - 0x044
     - PRBS_SEL
     - SEL (0 PRBS7, 1 PRBS31)
     - 0
     - 0
     - RW
   * - 0x100 + 4i
     - MARGIN_TABLE[i], i = 0 to 32
     - errors at an offset of (i - 16) STEP codes, saturating; 0xFFFF
       also for a point measured without lock
     - 15:0
     - 0
     - RO

BOOST, TRIM, THR_E, THR_O and PRBS_SEL are held while a sequence or a
margin scan runs: a write in that time returns PSLVERR and changes nothing,
and a read returns the held value (for TRIM and THR, the codes the sequencer
drives).

PRBS_SEL selects the polynomial of the checker and the generator. A write
that changes it clears the checker one word clock later, so that it locks
again on the new polynomial.

PRBS.ERRORS counts the bit errors from lock on. PRBS_CLEAR clears it and
restarts lock one word clock after the write. PRBS_CLEAR is ignored while a
sequence or a margin scan runs, because both count on the lock, and so is a
PRBS_CLEAR written together with START or MARGIN_START. Entering HOLD and
the end of a margin scan clear the count and keep lock.

TRIM, THR_E and THR_O hold the codes that drive the slice. A write outside a
sequence or scan overrides them until the sequencer writes them again. A
write of -64 to a trim field or -128 to a thr field is stored as -63 or
-127.

Logic bench
~~~~~~~~~~~

``benches/logic/tb_logic.sv`` runs ``rx_logic`` with the models at the
typical parameters of ``tests/cases/model_tt.txt`` (copied from a model bench
run at tt_0p700v_25c) and checks each case itself. ``benches/logic/tb_reset.sv`` checks in
Icarus that no output of ``rx_logic`` is X or Z after reset with every input
driven, then reads every mapped register and the whole margin table over APB. ``reset_unknown``
counts the unknown output bits and the unknown bits of PRDATA and PSLVERR in
those reads.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - normal
     - calibration and training reach HOLD within 10,000 word clocks; each
       trim within one code of the one that cancels its slicer's offset
   * - h1_reset_high, h1_reset_low
     - RESET_LEVEL.H1 far above and far below the level; the trained thr_H of
       each phase within one code of the model's midpoint of the (1,1) and
       (1,0) class means
   * - offset_positive, offset_negative
     - offsets of each sign on the four slicers; each final trim has the
       sign that cancels the offset and leaves less than one trim step
   * - offset_out_of_range
     - an offset beyond the trim range, where calibration cannot succeed;
       FAIL with "offset out of range"
   * - input_not_quiet
     - the far end keeps sending during calibration and all of it passes
       the cal gates, beyond the trim's range; FAIL with "input not quiet"
   * - trim_polarity
     - the trim decodes its sign backwards; FAIL with "trim polarity"
   * - threshold_out_of_range
     - a class level beyond the thr DAC's full scale; FAIL with "threshold
       out of range"
   * - no_lock
     - a pattern that is no PRBS; the thr pins step through h1 = 0, 16, ...,
       112, 127, and FAIL with "no lock" comes exactly 9 x LOCK_TIMEOUT word
       clocks after LOCK was entered
   * - apb_errors
     - writes to unmapped and read-only addresses return PSLVERR and change
       no register; unmapped reads return PSLVERR
   * - register_reset
     - every register reads its reset value
   * - prbs31
     - PRBS31 from the far end: HOLD, lock, and one flipped bit counted once
   * - margin_scan
     - the margin table reads no errors at the trained codes and counts that
       rise on both sides; after the scan the slice's trim and thr pins carry
       the trained codes
   * - cal_timeout
     - CAL_TIMEOUT of 200 with 40 mV of offset on slicer ol; FAIL with
       "calibration time-out" on slicer 3 (el stopped, ol still tracking),
       exactly 200 word clocks after the L slicers' calibration started, and
       CYCLES equal to the word clocks from START to FAIL
   * - train_timeout
     - TRAIN_TIMEOUT of 150; FAIL with "training time-out" on slicer 0,
       exactly 150 word clocks after TRAIN was entered, and CYCLES equal to
       the word clocks from START to FAIL
   * - prbs_count_at_done
     - PRBS.ERRORS reads 0 at DONE, and 1 after one flipped bit
   * - margin_scan_prbs31
     - PRBS31 selected: a write to PRBS_SEL during the sequence and during
       the margin scan returns PSLVERR, PRBS_SEL still reads 1 after the
       scan, the table reads no errors at the trained codes and some at both
       ends, and the slice's pins carry the trained codes
   * - prbs_clear_in_training
     - PRBS_CLEAR written 20 word clocks into TRAIN; the sequence still
       reaches HOLD with lock
   * - lost_lock_in_training
     - the checker's lock output held low for two word clocks, 20 word clocks
       into TRAIN; FAIL with "no lock" on slicer 0 within two word clocks
   * - dfe_only
     - a channel whose eye only the DFE opens (each response plus 1.1 times
       itself one UI later, main cursor 181 mV and h1 199 mV); the (1,0) and
       (0,1) classes lie on the wrong sides of zero, the lock search locks at
       h1 = 48, and the sequence reaches HOLD with thr_H of each phase within
       one code of the model's midpoint of the (1,1) and (1,0) class means
   * - margin_start_with_clear
     - CTRL = 0xC in HOLD (MARGIN_START with PRBS_CLEAR); lock never drops
       during the scan, the table reads no errors at the trained codes and
       real counts at both ends, and the pins carry the trained codes after it
   * - margin_unlocked
     - PRBS_CLEAR, then MARGIN_START at once; the points measured before the
       checker locks again read 0xFFFF, and the trained codes read 0
   * - busy_write_boost, busy_write_trim, busy_write_thr_e, busy_write_thr_o
     - a write to BOOST or TRIM in TRAIN, or to THR_E or THR_O in calibration,
       returns PSLVERR, and the sequence ends with the normal case's codes and
       CYCLES
   * - timeout_at_release
     - TRAIN_TIMEOUT equal to the run's TRAIN-to-HOLD span; FAIL with
       "training time-out" and DONE low
   * - settle_zero
     - SETTLE_WORDS = 0; every word summed at trim -63 and +63 carries only
       decisions made at that code (16 ones and no ones in each phase), and
       the sequence reaches HOLD with each trim within one code of the one
       that cancels its slicer's offset
   * - count_after_scan
     - a margin scan from HOLD; after it PRBS.ERRORS reads 0 with lock, and 1
       after one flipped bit
   * - prbs_sel_in_hold
     - the far end changes to PRBS31 in HOLD and PRBS_SEL is written; lock
       drops and returns, PRBS.ERRORS then reads 0 and counts one flipped bit
       once

Layout of the logic
~~~~~~~~~~~~~~~~~~~

``rx_logic`` goes through the stock OpenROAD flow of ``$FLOW_HOME`` for
asap7 by ``flow/flow.py`` (bench ``flow``, ``make flow``). The script runs
the flow's Makefile to the finished layout in its own run folder, then reads
the SDC that the flow wrote with its final results, the flow's metrics and
a slack report by corner that the flow's final step writes from its
extracted parasitics (``flow/corner_slack.tcl``). A flow error, a missing
report or an unparsed line fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Cells
     - the kit's low-threshold standard cells (``ASAP7_USE_VT = LVT``),
       synthesised from ``rtl/*.sv`` through slang at the slow corner, with
       ABC's area mapping
   * - Corners
     - slow and fast NLDM libraries, repaired and timed at both
       (``CORNERS = slow fast``), hold repaired with 20 ps of margin
   * - Clocks
     - clk_word at 2,000 ps and clk_demux at 1,000 ps with aligned rising
       edges, one divider, no clock groups; propagated once the tree is built
   * - Ports
     - input and output delays of 20% of the period on every port,
       ``data_i`` on clk_demux and every other port, ``rst_ni`` included,
       on clk_word
   * - Derate
     - 0.95 early and 1.05 late on every path
   * - Floorplan
     - 40% core utilisation, placement density 0.55, one site of padding
       either side of each cell; global placement neither timing- nor
       routability-driven
   * - Routing
     - M2 to M7 (clock from M4); global routing takes 0.35 of every layer's
       capacity off, 0.6 on M2 and 0.5 on M3, where the pins are reached
   * - Power grid
     - M1 rails along the rows joined by via stacks to M5 and M6 straps at
       5.4 um; the platform's second rail on M2 cost detailed routing about
       15% more CPU
   * - Seed
     - ``OR_SEED = 7``

The figures below are from the flow bench in the clean-clone ``bash .ci/run``
of commit 99a943c (2026-12-22), on the routed layout with the parasitics that
OpenRCX extracted (extracted). The cell counts, the IR drop and the power
estimate were read from the flow's final report of the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Row
   * - Word clock period
     - 2.000 ns
     - ``flow_word_clock`` (at most 2)
   * - Derate, early and late
     - 5%
     - ``flow_derate`` (at least 5)
   * - Worst setup slack, slow / fast corner
     - +0.5419 / +0.6185 ns
     - ``flow_setup_slow``, ``flow_setup_fast`` (at least 0)
   * - Worst hold slack, slow / fast corner
     - +0.0475 / +0.0242 ns
     - ``flow_hold_slow``, ``flow_hold_fast`` (at least 0)
   * - Detailed-routing violations
     - 0
     - ``flow_route_violations`` (at most 0)
   * - Cells, fill cells left out
     - 13,386: 1,518 flip-flops, 993 tie cells, 665 tap cells, 690
       buffers, 564 timing-repair buffers, 141 clock buffers and 47 clock
       inverters among them
     -
   * - Cell area and core
     - 1,605 um² (45% of the core), die 63.9 um square
     -
   * - Worst IR drop, slow corner
     - 9.6 mV on VDD and 7.2 mV on VSS (1.52% and 1.15% of 0.63 V),
       vectorless, at the flow's default switching activity
     -
   * - Flow bench cost
     - 24.3 CPU-minutes in that run (50.1 in the clean-clone run of
       0873964, with the same settings)
     -

The flow's report also estimates the logic's power at 2.34 mW at the slow
corner and 3.45 mW at the fast one with its default switching activity,
which no simulation of rx_logic has set; the
``energy_per_bit`` row counts the analog slice only.

.. image:: plots/layout.png
   :width: 60%

``doc/plots/layout.png``: the routed layout of ``rx_logic``, M3 to M7, drawn
by ``doc/plots/layout_plot.py`` from the flow's GDS of the same run.

Block figures
-------------

The block figures in this section are of the circuits of commit 30e1927 and
are kept for reference only. Later commits changed the slicer's DACs and
trim, the bias block, the CTLE and gain-stage tails, the gain stage's limit
and the DFE loop's latches. The README's results table holds every row at
every corner from the clean-clone run of commit 99a943c, and the slicer DAC
and lane figures below are from that run.

These come from the benches named, at the corner named. Rows marked CI are
from the clean-clone ``bash .ci/run`` of commit 30e1927 (``signoff run
signoff/agrrx.toml``, 2026-12-20): the channel, clock and dfe benches and the
block runs of the model bench (``agrrx/blocks.py``). The others are hand runs
of the decks named, on the circuits of the commit named. All are schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt_0p700v_25c
     - ss_0p665v_125c
     - ss_0p665v_m40c
     - ff_0p735v_m40c
     - Bench, run
   * - channel
     - SDD21 at 8 GHz
     - 14.26 dB
     - (bench part)
     -
     -
     - ``benches/channel.sp``, CI
   * - front end
     - DC gain, transmitter source to slicer input through the channel,
       boost 0
     - 0.762
     - 0.742
     - 0.746
     - 0.739
     - model bench DC sweep, CI
   * - front end
     - limit A of A tanh(x/A) at the slicer input (rms fit error)
     - 172.9 mV (1.9%)
     - 203.2 mV (1.1%)
     - 126.8 mV (1.8%)
     - 150.0 mV (2.1%)
     - model bench DC sweep, CI
   * - front end
     - common mode at the slicer input
     - 0.519 V
     - 0.465 V
     - 0.530 V
     - 0.575 V
     - model bench DC sweep, CI
   * - front end
     - DC gain, pads to slicer input, every boost (against half the source
       voltage, the wave a matched load sees)
     - 3.75 dB
     - 4.03 dB
     - 3.86 dB
     - 3.31 dB
     - ``benches/frontend_ac.sp``, 30e1927
   * - front end
     - peaking at 8 GHz over DC, boost 0 and 7
     - 3.38, 9.90 dB
     - 3.32, 8.49 dB
     - 4.53, 10.24 dB
     - 2.72, 9.91 dB
     - ``benches/frontend_ac.sp``, 30e1927
   * - front end
     - residual at the slicer input with cal high and live data at the
       pads, boost 7
     - 2.6e-6 mV
     - 2.6e-3 mV
     - 2.6e-7 mV
     - 1.6e-7 mV
     - ``benches/cal_residual.sp``, 30e1927
   * - slicer
     - threshold at thr +64, +127
     - 113.5, 270.5 mV
     - 127.6, 297.5 mV
     - 105.5, 270.4 mV
     - 105.5, 254.9 mV
     - model bench threshold search, CI
   * - slicer
     - threshold at trim +31
     - 65.7 mV
     - 85.2 mV
     - 50.1 mV
     - 53.5 mV
     - model bench threshold search, CI
   * - DFE
     - loop margin, one UI less CLK to D-latch output
     - 28.9 ps
     - 16.4 ps
     - 22.9 ps
     - 36.3 ps
     - ``benches/dfe.sp``, CI
   * - clock path
     - duty at the slicer pins, worst phase
     - 49.84%
     - 49.78%
     - 49.95%
     - 49.89%
     - ``benches/clock.sp``, CI
   * - clock path
     - insertion, power
     - 45.5 ps, 218 uW
     - 59.5 ps, 195 uW
     - 55.8 ps, 177 uW
     - 34.9 ps, 251 uW
     - ``benches/clock.sp``, CI
   * - demux
     - clock to output, level 3
     - 24.0 ps
     - 30.4 ps
     - 27.5 ps
     - 19.4 ps
     - ``benches/demux.sp``, at the commit that added it

In the DAC of commit 30e1927 the thresholds at negative codes mirrored
those at positive codes to the search's resolution, and the slicer's
residual offset at code 0 was 0.08 to 0.37 mV. The present DACs follow.

Slicer DACs
-----------

The thr DAC has one array of 127 resistor-degenerated units on a gate line
that stays on the shared DAC reference (``slicer_ref``, 600 uA) through
1 kohm and 100 fF at every code. Magnitude switches pick the units, and two
sign switches between them and the StrongARM's cascodes steer the current
to the side that the sign bit names; a dummy node balances the cascodes'
load at either sign. The trim is a 14-fin pair inside the StrongARM whose
gates two 6-bit R-2R ladders drive in opposite directions, 2.4 mV a code on
each gate at typical by the ladders' resistor ratios, with ``trim6`` choosing which gate falls. The gates
carry no capacitor.

The figures below come from the clean-clone ``bash .ci/run`` of commit
99a943c (``signoff run signoff/agrrx.toml``, 2026-12-22), schematic. The
slicer bench searches each code's threshold at the output common mode of
the front end at rest; the settling bench (``benches/dac_settling.sp``)
reads each clock period's mean unit current and trim gate difference.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p700v_25c
     - ss_0p665v_125c
     - ss_0p665v_m40c
     - ff_0p735v_m40c
     - Bench
   * - front end common mode at rest
     - 0.525 V
     - 0.461 V
     - 0.532 V
     - 0.591 V
     - ``slicer``
   * - thr at +127 and -127 from thr 0
     - 239.4, -241.8 mV
     - 260.7, -244.4 mV
     - 294.3, -289.5 mV
     - 256.0, -264.3 mV
     - ``slicer``
   * - thr step, least and largest measured
     - 1.37, 4.57 mV
     - 1.80, 5.42 mV
     - 1.39, 7.35 mV
     - 1.46, 5.58 mV
     - ``slicer``
   * - trim at +63 and -63 from trim 0
     - 137.5, -126.9 mV
     - 144.1, -136.4 mV
     - 110.6, -103.8 mV
     - 135.0, -119.7 mV
     - ``slicer``
   * - trim step, least and largest measured
     - 1.74, 2.54 mV
     - 2.04, 2.78 mV
     - 1.62, 2.32 mV
     - 1.47, 2.72 mV
     - ``slicer``
   * - thr settling, the sign included
     - 0.125 ns
     - 0.125 ns
     - 0.125 ns
     - 0.125 ns
     - ``dac_settling``
   * - trim settling, -63 to +63 and 31 to 32
     - 0.500 ns
     - 0.500 ns
     - 0.750 ns
     - 0.625 ns
     - ``dac_settling``
   * - largest disturbance of an idle slicer
     - 0.30 step
     - 0.19 step
     - 0.25 step
     - 0.43 step
     - ``dac_settling``
   * - supply ramp to every DAC within a step
     - 1.500 ns
     - 1.750 ns
     - 2.000 ns
     - 1.375 ns
     - ``dac_settling``
   * - least reach over 64 slicers, predicted and sample sigma
     - 109.2 mV, 20.01 and 18.19 mV
     - 119.6 mV, 19.94 and 18.20 mV
     - 85.8 mV, 19.99 and 18.47 mV
     - 106.7 mV, 21.54 and 20.38 mV
     - ``mismatch``
   * - trim_range
     - 5.45 sigma
     - 6.00 sigma
     - 4.29 sigma
     - 4.95 sigma
     - ``mismatch``
   * - largest offset after trim, trimmed at the same corner
     - 2.20 mV
     - 2.59 mV
     - 7.31 mV
     - 7.39 mV
     - ``mismatch``

A settling time runs from the code pins' edge to the end of the last clock
period whose mean lies more than one step from the settled value; the
sequencer's first counted decision comes 5.06 to 6.06 ns after a code change
at its default settle of 3 words, depending on the sampling phase, and the
lane compares bits from 3 ns after its supply ramp starts. The disturbance
is the largest move of a slicer whose codes stay put, in its own steps,
while another's code changes. The thr figure follows the units' total
current; the sign switches follow their pin within its 20 ps edge and are
not measured apart from it.

Lane figures
------------

These come from the clean-clone ``bash .ci/run`` of commit 99a943c
(``signoff run signoff/agrrx.toml``, 2026-12-22): at each corner the lane
bench ``agrrx/lane.py`` repeats the model bench's block runs and training,
then runs the transistor lane on the codes that ``rx_logic`` trained. The
transmitter sends 280 bits of PRBS7 from the start of the run, and the last
256 are compared, so the channel holds 24 bits of the pattern's history
before the first compared bit. The lane figures are schematic; the model's
eye is the model's at its own phase on the same bits. "wf2" is the same
corner with every wire capacitance doubled, and "long channel" is bench
``lane_long`` on the 24-section channel (21.4 dB at 8 GHz).

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors / bits
     - Inner eye at the sampling instant, trained / DFE off
     - Model's eye at its phase
     - Eye centre from the model's phase
     - Latency
     - Energy per bit
     - Training, codes: boost; thr H / L
   * - tt_0p700v_25c
     - 0 / 256
     - 189.2 / 191.8 mV, 0.896 UI
     - 191.5 mV (1.2%)
     - 0.006 UI
     - 1.304 ns
     - 0.171 pJ
     - 1519 word clocks; 7; +2 / -2 even, +2 / -2 odd
   * - ss_0p665v_125c
     - 0 / 256
     - 213.0 / 206.7 mV, 0.912 UI
     - 212.5 mV (0.2%)
     - 0.018 UI
     - 1.300 ns
     - 0.152 pJ
     - 1378 word clocks; 7; +2 / -2 even, +2 / -2 odd
   * - ss_0p665v_m40c
     - 0 / 256
     - 156.2 / 159.5 mV, 0.896 UI
     - 157.4 mV (0.8%)
     - 0.011 UI
     - 1.298 ns
     - 0.118 pJ
     - 1799 word clocks; 7; +1 / -1 even, +1 / -1 odd
   * - ff_0p735v_m40c
     - 0 / 256
     - 151.6 / 151.2 mV, 0.880 UI
     - 155.6 mV (2.6%)
     - 0.017 UI
     - 1.307 ns
     - 0.202 pJ
     - 1820 word clocks; 7; +2 / -2 even, +2 / -2 odd
   * - tt_0p700v_25c wf2
     - 0 / 256
     - 189.9 / 192.9 mV, 0.896 UI
     - 190.7 mV (0.4%)
     - 0.006 UI
     - 1.290 ns
     - 0.177 pJ
     - 1382 word clocks; 7; +2 / -2 even, +2 / -2 odd
   * - ss_0p665v_125c wf2
     - 0 / 256
     - 211.8 / 206.1 mV, 0.912 UI
     - 210.3 mV (0.7%)
     - 0.020 UI
     - 1.283 ns
     - 0.156 pJ
     - 1348 word clocks; 7; +2 / -2 even, +2 / -2 odd
   * - ss_0p665v_m40c wf2
     - 0 / 256
     - 156.9 / 159.7 mV, 0.880 UI
     - 157.0 mV (0.0%)
     - 0.002 UI
     - 1.282 ns
     - 0.122 pJ
     - 1791 word clocks; 7; +1 / -1 even, +1 / -1 odd
   * - ff_0p735v_m40c wf2
     - 0 / 256
     - 153.4 / 153.2 mV, 0.880 UI
     - 155.2 mV (1.2%)
     - 0.015 UI
     - 1.297 ns
     - 0.208 pJ
     - 1731 word clocks; 7; +2 / -2 even, +2 / -2 odd
   * - tt_0p700v_25c long channel
     - 0 / 256
     - 89.5 / 52.5 mV, 0.704 UI
     - 99.3 mV (11.0%)
     - 0.064 UI
     - 1.286 ns
     - 0.178 pJ
     - 2216 word clocks; 7; +12 / -12 even, +12 / -12 odd

Every trim trained to 0 on the model, whose slicers carry only the residual
offset of the threshold search (mismatch is the mismatch bench's). The inner
eye is measured at the slicer input, each bit at the instant its own clock
(CLK or CLKB) rises at the slicer pins, against the trained thresholds and,
for "DFE off", against zero. Its width is the span of a common shift of
those instants over which the eye stays open. The percentage is
``lane.model_error_pct``, the model's eye height against the transistors'.
The eye centre is the middle of a phase scan's opening at half its largest
height, and its distance from the model's phase is ``lane.phase_error_ui``. Latency runs from the pads to
the 16-bit demux output at the worst bit position; energy is the 0.7 V supply
of the whole slice, clock path included, over the compared bits.

Energy per bit
~~~~~~~~~~~~~~

The energy per bit is the 0.7 V supply of the analog slice, measured on the
transistors while data flows after training, with the 8 GHz clock path from
the CKP and CKN pins to the slicers included. It leaves out what the
testbench supplies: the 8 GHz clock itself and the charge into the clock
drivers' inputs (5.6 uW at typical), and the 4, 2 and 1 GHz demux clocks
and the 500 MHz word clock, whose divider and buffers we estimate at
70 uW (0.004 pJ/bit) at typical before layout (``make clock-divider``,
schematic, an estimate; the design notes give the method). It also leaves out the logic
(gearbox, PRBS checker, sequencer and registers on the word clock), the
transmitter's power in the termination, which the link partner supplies,
and calibration and training, which run before data flows.

.. image:: plots/eye_typical.png

The eye at the slicer input at tt_0p700v_25c from the same run, drawn by
``doc/plots/eye_plot.py`` (schematic). Each bit is drawn against the time
after its own clock edge at the slicer pins; red traces follow a 1 and blue
traces a 0. The notch just after the edge is the four slicers' kickback.

.. image:: plots/training_trace.png

The trim and thr codes of the four slicers while ``rx_logic`` calibrates and
trains on the model at tt_0p700v_25c, from the model bench's trace
(``model_trace.txt``) of the same run, drawn by ``doc/plots/training_plot.py``
(model). Calibration moves each trim to the ends of its range and then
tracks it to its final code. Training moves the H slicer of each phase
between the two class levels after a 1, s (a 1 after a 1) and d (a 0 after a
1), in alternate windows, until each has reversed a set number of times;
the release then sets thr_H = (s+d)/2 and thr_L = -(s+d)/2 before HOLD.
