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

Bias core of 4- and 16-fin devices
   The beta multiplier ran a 4- and a 16-fin pair at 2.5 uA a fin with about
   46 mV across R1, and its PMOS mirrors and the 4-fin Nref had no
   degeneration. +10 mV on Ncore3 alone moved the tails by -24% and the
   slicer common mode by +40 mV at tt_0p700v_25c, and over 16 mismatch seeds
   the CTLE tail current spread by 45% sigma (nbias 0.307 to 0.524 V). The
   core is now a 256- and 2048-fin pair in weak inversion (K = 8, about
   60 mV across R1) at 40 uA, the PMOS mirrors and Nout have source
   resistors (120 mV at typical), Nout has 256 fins, and Nref is a stack of
   three 24-fin devices like the tails it sets. The block draws about
   160 uA instead of 60 uA.

   .. list-table:: Spread over seeds 1000 to 1015 with cal high (DC operating points, schematic)
      :header-rows: 1

      * - Corner
        - CTLE tail current, before
        - CTLE tail current, now
        - Slicer common mode, before
        - Slicer common mode, now
      * - tt_0p700v_25c
        - 44.7%
        - 4.5%
        - 62 mV
        - 8.4 mV
      * - ss_0p665v_125c
        - 30.1%
        - 2.6%
        - 43 mV
        - 3.0 mV
      * - ss_0p665v_m40c
        - 59.7%
        - 6.2%
        - 62 mV
        - 8.9 mV
      * - ff_0p735v_m40c
        - 57.0%
        - 5.9%
        - 72 mV
        - 9.2 mV

   The tail currents now read 1.01, 1.03, 1.04 and 0.97 (CTLE) and 0.99,
   1.02, 1.01 and 0.93 (gain stage) of the old block's at the four corners in
   the order of the table. The new core follows temperature over R more
   closely, so the gain stage's limit is 9% lower at ff_0p735v_m40c
   (90.7 against 99.6 mV).

Output mirror in triode at ss_0p665v_125c
   With 5 kohm source resistors the output device had only 36 mV of Vsd at
   ss_0p665v_125c and gave 1.75 instead of 2 times the core current. 3 kohm
   and 1.5 kohm leave 91 mV.

Start-up sense device too weak for the large core
   A 128-fin Ncore1 sat at 0.20 V, where the 8-fin Nsense could not pull R3
   down, and Nkick kept feeding the core. Nsense has 64 fins and holds kick
   at 11 to 16 mV at every corner. Sweeping ncore from 0 to vdd gives
   exactly one operating point at each corner.

Slow start at ss_0p665v_m40c
   With the core at 17.5 uA and 100 fF on nbias, nbias was 3.2 mV short of
   its final value 3 ns after the supply ramp at ss_0p665v_m40c. The core
   runs at 40 uA and the decoupling is 40 fF, since the tail stacks put
   about 1,700 fins of gate on nbias. nbias is within 0.02 mV of its
   operating point at 3 ns at every corner.

CTLE tails set the front end's offset
   Each 66-fin CTLE tail gave 6.4 mV sigma at the slicer input at
   tt_0p700v_25c, because the pair's gm times R3 is about 11 and passes 85%
   of a tail's current error on. A single larger tail at the same current
   moves into weak inversion and is worse (264 fins: 8.6 mV). The tails are
   now stacks of three 198-fin devices and the gain stage's tails stacks of
   three 72-fin devices. The stacks no longer shunt R3, which raised the
   peaking by about 0.5 dB, so R3 is 600 ohm instead of 650.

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
   ss_0p665v_125c. The cause was a drift of the unit gate line, not the
   cascode (next note).

The thr top codes ran away from the search
   At tt_0p700v_25c thr 126 and 127 read 178.98 mV both. From the sixth cycle
   on both slicers decided 0 at every step, so both searches ran to the end
   of their reach from the same point: their thresholds moved outwards
   faster than the search's steps shrank. In every evaluation din falls to
   ground within 20 ps, tn follows it through the cascode, and every
   switched unit's drain and source collapse (the 64-unit source from 143 to
   1 mV). Through the units' gate capacitance this kicked thgn down by 90 mV
   at thr 127 on its 50 fF. The 1-fin decode switches hold only the line's
   mean at dacref, so in precharge the line sat about half a kick above it.
   After the operating point thgn crept from 339.7 to 382.3 mV during the
   2 ns search and the 64-unit current rose from 280 to 356 uA. Started 4 ns
   later, the same searches read 231.96 and 239.02 mV at thr 126 and 127.
   The trim gates drifted the same way on a smaller scale (1.5 mV in common
   mode over 2 ns on 20 fF behind the 90 kohm ladders), which moved the top
   thr codes by several mV. Each gate line now has 2 pF behind 4-fin decode
   switches, and each trim gate 200 fF. The kick is 3.8 mV at thr 127 and
   thgn drifts by 0.65 mV in the first 2 ns (tt_0p700v_25c, copies of the
   slicer bench deck, schematic). The line settles with a time constant of
   about 5 ns, so a thr sign change settles to 1% in about 20 ns.

The first thr step is a turn-on
   The step from thr 0 to 1 and the step at the sign change are 2.7 to
   6.6 mV at every corner against a mean step of about 2.3 mV. At code 0 no
   current flows in either cascode, and tn and tp both float up to 0.57 V in
   precharge. At code 1 tn sits at 0.513 V and tp at 0.555 V
   (tt_0p700v_25c), and the two nodes hand back different charge to the
   integrating nodes in evaluation. A 16-fin cascode doubled the first step
   (8.9 mV). Training finds its codes on data, so this is left as it is.

Thr DAC current
   The DAC draws its code's units from vdd all the time, dumped or not. With
   the gate line held at dacref the old unit current gave a full scale of
   only 121 mV at tt_0p700v_25c, since the creep had carried part of it. The
   unit resistors are now 0.54 of their old values (13.93 kohm for one
   unit), and a unit carries 7.1 uA at typical with 99 mV across its
   resistor. At the codes the model bench trains at typical (thr +1 and -1,
   since the CTLE leaves h1 near zero) the four slicers draw 28 uA, 11 uA
   more than before, and a slicer measuring a class level at code 76 draws
   0.54 mA instead of 0.33 mA. Driven harder, the 6-fin node precharge let
   din droop by 114 mV at thr 127 and ss_0p665v_125c with a 54 mV top step,
   so the node precharge devices are now 8 fins. A 96-fin dump kept the
   droop down as well but lowered the full scale to 121 mV at ff's process,
   0.735 V, 125 C and slow passives, because much of the DAC's gain comes
   from the ninth of its current that reaches the node in precharge. The
   transfer now steepens towards the top at every corner (last step 7 to
   17 mV against 1.4 to 2.5 mV at the carries into bits 5 and 6).

Operating-point search needs source stepping
   The first Newton iteration and gmin stepping hit singular matrices on the
   model's internal nodes at ss_0p665v_m40c. ``noopiter gminsteps=0``
   converges, and the threshold search now starts from an operating point
   with the clock low instead of a 3 ns power-up, which cut its cost from
   139 to about 50 CPU-seconds.

Trim on a second input pair
---------------------------

The current trim leaned on the StrongARM's integration: its largest steps
were 0 to 1 and 1 to 2 (4.6 mV at typical), where one side starts to
conduct, and its reach spread 1.23 times over the corners, lowest where the
offset was largest. The trim is now a voltage on a trim pair inside the
StrongARM (``Naxp`` and ``Naxn``, 7 fins, drains on the integrating nodes,
sources on the clocked tail). Two R-2R ladders give one gate a voltage that
falls by 4.8 mV a code and the other one that rises by the same amount, and
four PMOS switches on trim5 pick which gate falls. The step is the ladder
step times the ratio of the two pairs' gm. A static current through a
resistor in series with each slicer input was not chosen, because its
return current flows through the gain stage's 240 ohm loads and moves the
other three slicers, which calibrate at other times. The slicer keeps 81
devices. Figures below are schematic, from ``signoff sim`` runs and scratch
threshold searches built from ``benches/slicer.sp``.

Trim pair driven from one side
   With one gate at a reference and the other pulled down, the pair
   compressed (4 fins from 0.70 V: 20.1, 18.0, 15.2 and 10.9 mV per 50 mV of
   pull at tt_0p700v_25c), and pulling one gate up from a low common mode
   expanded (8 fins from 0.35 V: 5.4 to 51.2 mV per 50 mV). Both gates now
   move by the same amount in opposite directions, which stayed linear within
   the search's resolution up to 300 mV between the gates.

Trim pair current raised the thr gain and the latch's offset
   With the trim pair at the input common mode and a 24-fin tail, thr +127
   read 448 mV at typical against 314 mV, and three thr codes left the
   search range at ss_0p665v_125c. A 32-fin tail brought it back. The pair's
   common-mode current also shortens the integration, so with its gates 40 mV
   above the input common mode the latch NMOS moved the threshold by 1.06 mV
   a mV against 0.74 with the pair off. The gates sit about 70 mV below the
   input common mode at typical, where the latch gives 0.84 and the trim
   pair 0.28.

Precharge of the integrating nodes at full thr
   With the 32-fin tail, thr +127 at ss_0p665v_125c read beyond the search
   range in the full bench: din reached only 0.53 V during precharge and the
   slicer decided 0 at every input. Node precharge devices of 6 fins instead
   of 4 fixed it, at the cost of a lower thr full scale (150 to 200 mV over
   the corners against 220 to 340 mV before). The largest class level stays
   at 0.43 to 0.69 of it (``class_level_fs``, at most 0.8).

Ladder driver resistance
   With 200 kohm ladder units and 1-fin bit drivers the 15-to-16 carry was
   0.85 LSB at ss_0p665v_125c, and the two ladders differed by 1.4 mV at code
   0, which made the -1-to-0 step 1.36 times the 0-to-1 step. 400 kohm units
   and 2-fin drivers give 0.97 LSB and 0.17 mV.

Larger latch NMOS
   With 20-fin latch NMOS, thr 63 and 64 gave the same threshold at both
   slow corners and the top trim step read 4.61 mV at ss_0p665v_125c. 24 fins
   cut the latch's share of the offset by only 5% at typical, because the
   larger nodes lower the gain ahead of the latch. The latch stays at 12 fins.

Trim reach spread with the common mode
   With the ladders fed from vdd alone, the trim pair's gates sat 35 to
   121 mV below the front end's output common mode over the corners (0.46 V
   at ss_0p665v_125c to 0.59 V at ff_0p735v_m40c), and the pair's gm changes
   by about 6% per 10 mV of that difference. The reach at the front end's
   common mode (model bench's trim table) spread 1.62 times, from 61.5 mV at
   ss_0p665v_m40c to 99.9 mV at ss_0p665v_125c. The ladders now take 0.38 of
   the slicer's input common mode through 100 kohm taps on each input and
   180 kohm to each ladder output, the gates sit 48 to 103 mV below the
   inputs, and the reach spreads 1.35 times (66.6 mV at ss_0p665v_m40c,
   71.2 at ff_0p735v_m40c, 80.0 at typical, 90.0 at ss_0p665v_125c). The
   taps put 50 kohm across the gain stage's 480 ohm load.

The slicer remembered its previous decision
   With a slow ramp through the threshold the slicer decided 0 up to the
   threshold after a 0, alternated over a band and decided 1 from the
   threshold after a 1 on. The band was 1.25 to 1.75 mV on one nominal
   slicer with its SR latch and 0.75 to 1.75 mV on the mismatch bench's
   slicers at 0.5 ps. Most of it came from the SR latch's 45 aF
   kickback-balance capacitors. In every evaluation both slicer outputs dip
   in common mode (to about 0.35 V at tt_0p700v_25c) before they part, so
   the latch's set or reset PMOS starts to conduct and its low side moves.
   Through the capacitor that movement reached the slicer output opposite
   the latch's last set input and helped the slicer decide the other way.
   Without the capacitors the band is at most 0.5 mV (0.25 mV, the ramp's
   step, on 36 of 48 slicer codes at the chosen codes and trim +-31, seeds
   1000 to 1003). Output precharge, node precharge, the trim gates and the
   DAC's steering nodes were each strengthened or removed in turn and did
   not shrink the band. The mux's select step, which the capacitors had
   balanced, now switches at least 6.1 ps before the clock mid-rise at
   ss_0p665v_125c with doubled wires, and the dfe bench passes at the four
   corners with 0.5 ps more loop margin.

A 2 ps step without clock breakpoints alternates the threshold
   The period of 125 ps is 62.5 steps of 2 ps, so clocks from B sources,
   which set no breakpoints, meet the time grid at two phases in turn, and
   a threshold that differs between them shows as a band like a memory. At
   trim +31 (seed 1000, capacitors removed) the band read 3.5 mV at 2 ps
   without breakpoints and 0.5 mV at 2 ps with them and at 1 or 0.5 ps
   without them. The lane and the mismatch bench now run at a whole number
   of steps a period.

The thr full scale at hot fast crossings
   With the trim pair sharing the tail and 6-fin node precharge, thr +127
   reached about 148 mV at ff's process, 125 C and slow passives, and the
   largest class level was 0.90 and 0.95 of the full scale at 0.665 and
   0.735 V (``make crossed`` on commit e99abab). With the gate line fixed
   and the units at 0.54 of their resistors the full scale there is 201.1
   and 197.6 mV and the class level 0.657 and 0.708 of it (model bench at
   the two crossings, schematic), and 0.22 to 0.43 at the locked corners.
   Unit resistors at 0.6 of the old values gave 0.82 at 0.735 V.

Top thr codes at ss's process with fast passives
   At ss's process, 0.665 V and -40 C with fast passives (resistors -15%,
   capacitors -10%) thr +126 and +127 ran to the end of the slicer bench's
   search at 609.7 mV and -127 reached -588 mV, so the slicer and model
   benches end there without a result (``make crossed`` on commit 496a8fa,
   wirefactor 1; wirefactor 2 completed). At 125 C with doubled wires codes
   126 and 127 read the same. The thr units are degenerated by resistors, so
   their current rises as the resistors fall, while the StrongARM's tail is
   set by the clock's gate drive, so it falls with the slow process and the
   low supply. At the top codes the DAC's current then approaches what the
   fully steered input pair can answer, and the threshold runs away. Unit
   resistors at 0.565 instead of 0.54 of the old values left the same
   runaway at -40 C, and 0.6 put the largest class level at ff's process,
   0.735 V, 125 C and slow passives over 0.8 of the full scale (0.82).
   Training uses codes up to about 98 at the crossings. A DAC whose unit
   current follows the tail's would remove the conflict.

   With the DAC of "DAC settling and the seven-bit trim" and the 40-fin
   tail, the slicer bench at ss_0p665v_m40c with fast passives reads thr
   +126, +127 and -127 at 398.7, 448.0 and -422.8 mV, every step rising and
   the top step 49 mV, and at ss_0p665v_125c with fast passives and doubled
   wires 259.3, 264.6 and -244.4 mV. The model bench at the first crossing
   trains to done with a full scale of 361 mV and a class level at 0.215 of
   it. These are ``signoff sim`` runs of the working tree at those settings;
   ``make crossed`` was not run again.

Offset budget
~~~~~~~~~~~~~

Each device in turn got ``delvtrand`` of +10 mV and -10 mV, the
threshold shift at the slicer input was measured (a threshold search for
the slicer at thr and trim 0, a DC operating point with cal high for the
front end), and its sigma is that shift per mV times 31 mV/sqrt(fins).
Schematic, tt_0p700v_25c, one device of each pair or stack shown, totals by
root sum of squares over every device.

.. list-table::
   :header-rows: 1

   * - Devices
     - Fins
     - Shift per mV
     - Sigma, both sides
   * - Slicer input pair ``Ninp``, ``Ninn``
     - 16
     - 1.03
     - 11.3 mV
   * - Slicer latch NMOS ``Nlatn``, ``Nlatp``
     - 12
     - 0.84
     - 10.6 mV
   * - Slicer trim pair ``Naxp``, ``Naxn``
     - 7
     - 0.28
     - 4.6 mV
   * - Slicer latch PMOS ``Nlpn``, ``Nlpp``
     - 3
     - 0.07 to 0.11
     - 2.3 mV
   * - Slicer node precharge ``Nprdp``, ``Nprdn``
     - 6
     - 0.13
     - 2.2 mV
   * - Slicer output precharge ``Nprn``, ``Nprp``
     - 2
     - 0 to 0.04
     - 0.9 mV
   * - Slicer, all
     -
     -
     - 16.5 mV
   * - Gain-stage input device
     - 224
     -
     - 2.57 mV each
   * - CTLE tail stack (top, middle, bottom)
     - 3 x 198
     -
     - 2.20, 1.11, 0.77 mV each
   * - CTLE input device
     - 480
     -
     - 1.71 mV each
   * - Gain-stage tail stack
     - 3 x 72
     -
     - 0.11, 0.06, 0.04 mV each
   * - Front end, all (termination and bias under 1 uV per 10 mV)
     -
     -
     - 5.7 mV (5.4 to 6.2 mV over the corners)
   * - Total
     -
     -
     - 17.4 mV

The front end's share fell from 10.1 to 5.7 mV with the stacked tails. The
slicer's rose from 14.9 to 16.5 mV, since the trim pair adds 4.6 mV and its
current raises the latch's share. The input pair and the latch NMOS are what
is left, and both are limited by the load they put on the gain stage and the
DFE loop.

Trim range against the offset
   The row ``trim_range`` asks for a reach of 4.5 sigma of the total offset
   before trim, 78 mV at 17.4 mV. Every step must stay under 4 mV at every
   corner, and 31 codes then give at most 124 mV with perfectly even steps.
   Over the corners and codes the steps vary about 1.6 times (the smallest at
   the weak corner against the largest at the strong one, with the slicer's
   memory on top), which leaves about 31 x 4 / 1.6 = 78 mV, the same as the
   need. Three trims have been tried: the degenerated current trim (1.9 to
   3.1 sigma), the trim pair from vdd alone (4.38 sigma at typical and 3.70
   at ss_0p665v_m40c, mismatch bench) and the trim pair with common-mode
   tracking (3.60, 3.95, 4.40 and 5.28 sigma at ss_0p665v_m40c,
   ff_0p735v_m40c, tt_0p700v_25c and ss_0p665v_125c in the clean-clone
   sign-off run of 5e87662). The common-mode tracking narrowed the spread of
   the reach at the front end's common mode in the model bench, but left the
   least reach of the mismatch bench's 64 slicers where it was (58.8 mV at
   ss_0p665v_m40c and 71.7 mV at typical in both runs): the ends are searched
   to about 2 mV and trim 0 to about 1 mV, so each reach lands on a lattice
   about 6.5 mV apart, and the least reach is biased low by up to about
   3 mV, 0.2 sigma. The next levers are a 32-fin input pair (about 8 mV
   instead of 11.3), a slicer without the decision memory, so that the step
   can grow by about 20%, and finer end searches.

   In the clean-clone run of b6707af, with the SR latch's memory removed
   and the searches on a whole number of steps a period, the trim reaches
   4.69, 5.32, 3.49 and 3.96 sigma at tt_0p700v_25c, ss_0p665v_125c,
   ss_0p665v_m40c and ff_0p735v_m40c (least reach 78.2, 84.7, 58.7 and
   71.8 mV against 16.7, 15.9, 16.8 and 18.1 mV of sigma). The slicer bench
   now reads every trim step between 2.04 and 3.26 mV, so the trim's gain
   could rise by about a fifth before its largest step at ff_0p735v_m40c
   reaches 4 mV, which would bring ss_0p665v_m40c to about 4.2 sigma. The
   steps still spread 1.4 times between ss_0p665v_m40c and ff_0p735v_m40c,
   about as much as the supply and the two pairs' gm ratio move, so the row
   needs a trim referred to something steadier than vdd.

DAC settling and the seven-bit trim
-----------------------------------

Training flips each H slicer's thr sign every window, and the old DAC moved
the sign by switching two 2 pF gate lines between dacref and ground. A sign
change took about 40 ns at ss_0p665v_m40c while the sequencer counts
decisions about 6 ns after a code change. The trim's gates sat behind the
ladders' 88 kohm with 200 fF each, a time constant of about 18 ns. We
rebuilt both DACs so that every code change settles within a clock period or
two, and widened the trim at the same time.

* The thr DAC has one array of units. Its gate line stays on dacref through
  1 kohm and 100 fF at every code, and two 64-fin sign switches between the
  magnitude switches and the cascodes steer the current to tn or tp.
* A dummy node of the same width joins the other cascode, so tn and tp see
  the same load at either sign.
* The DAC reference runs at 600 uA instead of 150 uA, so that the four
  lines power up within the lane's settle.
* The trim pair has 14 fins instead of 7, and each ladder has a sixth bit
  with half the step (trim6 is the sign). The gates carry no capacitor.
* The StrongARM's tail has 40 fins instead of 32.

The settling bench (``benches/dac_settling.sp`` with ``agrrx/settling.py``)
powers four slicers up on one reference behind the front end at rest, steps
one code at a time and judges the mean of each clock period. A thr code is
read as the units' total current, from the voltages across their source
resistors, and a trim code as the voltage between the trim pair's gates.
The sign switches follow their pin within its 20 ps edge and are not
measured apart from the units. Figures below are schematic. Those named
"scratch" come from hand-built decks with the same schedule at 8 ns a
window, the others from ``signoff sim``.

Sign switches loaded one cascode
   With the sign switches alone, the node behind them joined tn at positive
   codes and tp at negative ones. At tt_0p700v_25c thr 0 read -8.9 mV and
   thr -1 +8.3 mV, a step of -17.2 mV at the sign change (``signoff sim
   slicer``, in a run whose trim pair was by mistake 10 fins on one side
   and 7 on the other). The dummy node (``Nthdn``, ``Nthdp``, ``Nthd``),
   with the pair made equal in the same change, brought thr 0 to -0.2 mV
   and the step to 2.1 mV. On the final circuit a scratch run without the
   dummy read thr 0 at -5.6 mV and thr -1 at +11.4 mV at tt_0p700v_25c,
   against -0.03 and -2.5 mV with it in the clean-clone run of 99a943c.

The sixth ladder bit unbalanced the ladders at code 0
   The falling ladder takes every bit inverted, so at code 0 its R-2R sits
   at 63/64 of vdd instead of 31/32, which lifts its output by about 2.4 mV
   against the rising ladder. The trim's step from -1 to 0 read -0.43 mV.
   ``Rlbu`` went from 292 to 282.3 kohm by hand arithmetic, for equal
   ladders at code 0 and a 0.52 V common mode.

Gate lines powered up slowly
   The first scratch deck kept 1 pF on each line behind 1 kohm and the
   150 uA reference. At tt_0p700v_25c the thr units carried under half
   their current 8 ns after the supply ramp, and dacref was still 9 mV low
   at 20 ns. With 200 fF lines, a 300 uA reference came within a step at
   thr 40 after 4 ns and a 600 uA one after 3 ns (scratch, tt_0p700v_25c),
   and 3.1 ns at ss_0p665v_m40c. 100 fF lines took 2.0 ns there and moved
   the other slicers by 0.24 step when one went from thr 0 to 127, and
   500 ohm instead of 1 kohm took 1.6 ns but 0.46 step (scratch). We kept
   100 fF and 1 kohm. The reference's 450 uA more cost about 0.02 pJ/bit by
   hand arithmetic.

The trim gates needed no capacitor
   Without the 200 fF the ladders settle a swing from -63 to +63 within a
   step in 0.375 to 0.625 ns with the 10-fin pair, and the 31 to 32 carry,
   which glitched by about one step, as fast. The pair's kicks reach both
   gates alike, and the trim steps stayed between 1.09 and 2.04 mV at every
   corner (``signoff sim slicer`` on all four corners).

The wider trim pair took thr 126 and 127 to the tail's limit
   With the 10-fin pair on the 32-fin tail, thr 126 and 127 both read
   313.2 mV at ss_0p665v_m40c: the input pair's share of the tail ran out
   before the DAC's top code. A 40-fin tail gave a 4.5 mV top step and
   287 mV of full scale there. 12-fin node precharge instead cut the full
   scale to 196 mV, and 128-fin sign switches sent thr 127 out of the
   search range (scratch, ss_0p665v_m40c).

A 10-fin pair was not enough
   At the front end's common mode the slicer bench read a reach of 94.0 mV
   with a 10-fin pair against 70.4 mV with 7 fins at tt_0p700v_25c
   (scratch, before the tail grew), and 81 to 110 mV over the corners with
   the 40-fin tail. The mismatch bench at tt_0p700v_25c then gave a least
   reach of 85.3 mV against a predicted sigma of 19.46 mV (17.36 mV over the
   sample), 4.38 sigma. The largest step was only 2.04 mV, so the pair went
   to 14 fins, which reads 104 to 144 mV of reach over the corners with the
   largest step at 2.78 mV, and thr 126 and 127 stay apart on the 40-fin
   tail (``signoff sim slicer`` on all four corners).

The 14-fin pair still missed at ss_0p665v_m40c
   In the clean-clone run of 61af9ad the mismatch bench read 5.45, 6.00
   and 4.29 sigma at tt_0p700v_25c, ss_0p665v_125c and ss_0p665v_m40c
   (least reach 109.2, 119.6 and 85.8 mV against predicted sigmas of 20.0,
   19.9 and 20.0 mV); the run at ff_0p735v_m40c stopped on a search whose
   bounds crossed by 0.18 mV, which the bench now takes as a threshold (see
   the mismatch bench). A 17-fin pair took the slicer bench's reach at
   ss_0p665v_m40c from 104 to 111 mV to 119 to 127 mV, but on the 40-fin
   tail it left 0.7 mV between thr 126 and 127 at ss_0p665v_125c, and on a
   44-fin tail the trim step from 31 to 32 read -0.001 mV and 62 to 63
   0.47 mV at tt_0p700v_25c, with 3.49 mV from 1 to 2 (scratch runs of
   the slicer bench on the 40-fin tail, ``signoff sim slicer`` on all four
   corners on the 44-fin one). The design keeps the 14-fin pair and the
   40-fin tail. The next lever is a trim step that is flat over the corners,
   so that the largest step (2.78 mV at ss_0p665v_125c) can grow towards
   4 mV where the reach is least.

The release time-out case started one bus access early
   With the 14-fin trim tables the logic bench's ``timeout_at_release``
   case reached HOLD: its second run trained in 1,250 word clocks against
   1,352 in its first. The first run read TRAIN_TIMEOUT before writing it
   and the second only wrote it, so START came one access earlier, the
   model's noise met every decision one draw apart, and calibration and
   training took other paths. The second run now makes the same accesses.

Mismatch bench
--------------

Seed 1004 out of calibration range at ss_0p665v_m40c
   The clean-clone run of 1125efb left 160.7 mV on one slicer at
   ss_0p665v_m40c. Seed 1004 stopped with "offset out of range" on slicer
   ol, whose threshold at trim 0 was -67.5 mV while trim +31 took it only to
   -7.4 mV, and the sequencer stopped with el at trim 31, where its
   threshold is 167 mV. All five core and reference devices of the old bias
   block drew offsets that lower its current, none beyond 1.3 sigma, so
   nbias fell from 0.387 to 0.305 V, the tails to 23% of their current and
   the slicer common mode rose from 534 to 633 mV. Its thresholds with the
   draws of one part set to zero (same search, schematic):

   =======================================  ========  =======  ========  ========
   Draws set to zero                        eh        el       oh        ol
   =======================================  ========  =======  ========  ========
   none                                     +53.9 mV  +8.3 mV  -43.2 mV  -67.5 mV
   termination, ctle, gain or slicer_ref    +53.9     +8.3     -43.2     -67.5
   bias                                     +29.6     -0.3     -21.0     -38.2
   the four slicers                         -1.3      -1.3     +0.3      +0.3
   =======================================  ========  =======  ========  ========

   The offset is the slicers' own mismatch, raised 1.8 times by the common
   mode that the bias block's spread put on them. No single bias device
   explains it, and at typical the old block spread the tails by 51% sigma,
   so this seed was an ordinary draw of the bias block. With the bias block
   now sized for mismatch the same corner gives 0 calibration failures and
   10.5 mV on the worst seed with the old trim (``signoff sim``, bias block
   and stacked tails, current trim).

Calibration on transistor decisions at every visited code
   The bench measured each slicer at trim -31, 0 and +31 and let the logic
   interpolate, and the bent trim made the chord up to 6 mV wrong where most
   slicers land. The bench now refines each slicer's table until the logic
   sees a transistor decision at every code it visits. After trim 0 and the
   ends it measures the two codes about the table's crossing of the cal
   level and every code on the walk from code 0 that lies within 2.5 mV of
   it, runs rx_logic under Verilator, reads back every code each slicer
   decided at, measures the visited codes the table still only
   interpolates, and runs the logic again until none is left (at most 8
   runs, or the bench fails). A code is left to the table only when both
   measured neighbours lie more than 2.5 mV (2.5 noise sigmas) on the same
   side of the cal level and no measured step falls by more than 2 mV, so
   over 97% of its decisions agree with the transistors' and the logic's
   majority and its 10% and 90% end tests come out the same. A bisection of
   held decisions was not chosen because a held decision costs the same
   warm-up as a search and gives no millivolts, which the logic's noise
   model needs near the crossing.

Offset sigma predicted from sensitivities
   ``trim_range`` divides the least reach by the offset sigma predicted from
   the stated per-device sigma (sigma_vt over the square root of the fins)
   and each drawn device's sensitivity, which the bench measures with a
   shift of three of that device's sigmas on a nominal copy: the 55 slicer
   devices in transient searches, four to a deck beside a nominal slicer,
   and the front end's and DAC reference's devices from one operating
   point, through the slicer's measured response to the common mode and to
   dacref. The sample's RMS over the 64 slicers is printed beside it as
   ``offset_sample_sigma_mv``. At tt_0p700v_25c (scratch run of the bench
   on the working tree with the 14-fin pair) the prediction is 20.0 mV
   against 18.2 mV over the sample; the sensitivities times each seed's own
   draws predict the 64 thresholds at trim 0 with a correlation of 0.994
   and about 2 mV rms residual, so the gap is the sample's spread. The latch
   pair gives 43% of the variance, the input pair 30% and the trim pair 11%.
   The reach's ends are searched first about the nominal slicer's reach and
   then, on every side that can still be the least, again at 1 ps like the
   offset after trim.

One warm-up cycle was too few for the finer trim
   With the 7-bit trim a final search at trim 19 on one slicer decided 1 in
   its first cycle and 0 in every cycle after, while its trim gates moved
   by 2.3 mV, and four of 64 slicers read 4 to 7 mV after trim. Two warm-up
   cycles before each search bring every final search within 2.3 mV of the
   calibration's value, at about 3% of the bench's cost.

Thresholds jump with the time step
   Identical halving searches at the chosen codes of seeds 1000 to 1003 at
   tt_0p700v_25c agreed to 1 uV between time steps on most slicers and
   jumped by 0.6 to 3 mV on a few, which decided differently from their first
   decision on. Slow ramps through the threshold (0.25 mV a cycle, all four
   slicers of a front end together, 32 slicers of seeds 1000 to 1007) showed
   why: the slicer remembered its last decision over a band of 0.75 to
   1.75 mV (see Slicer), and with B-source clocks at 2 ps the band widened
   to 3.75 mV because the clock edges met the time grid at two phases in
   turn. A search that takes another path ends elsewhere in such a band.

Time step of the offset after trim
   With the SR latch's balance capacitors removed, the same ramps on the
   present circuits show no band wider than their step. Against ramps at
   0.5 ps:

   ===================  ====================================
   Step                 Threshold against 0.5 ps (32 codes)
   ===================  ====================================
   1 ps                 0.25 mV at most (one ramp step)
   1.95 ps (64 a        1.0 mV at most, and decisions that
   period)              cross back and forth on 9 of 32
   ===================  ====================================

   The calibration's searches run at 1.95 ps, a whole number of steps a
   period, and a search whose decisions cross still fails the bench (none
   of 886 searches crossed at tt_0p700v_25c and ss_0p665v_m40c). The offset
   after trim is a halving search at 1 ps, 3 mV first step and five
   decisions, about the calibration's threshold at the chosen code.

One front end a deck
   Eight front ends in one deck cost 16 ms a front end and time point, one
   front end alone 8 to 12 ms (zero searches at tt_0p700v_25c, 665 time
   points), because every point iterates until the whole deck converges. The
   bench now runs every front end with its four slicers in a deck of its
   own, which also ended the operating-point failures of large decks. The
   clocks are B sources, which set no breakpoints, so a 4-decision search
   takes about 370 time points instead of 517.

One cycle after the operating point
   Ramps at trim -31 and +31 found the same thresholds within one 0.5 mV
   step with one discarded cycle and with two (seeds 1000 to 1003,
   tt_0p700v_25c), so the searches discard one. The reach test of the thr
   DAC judges the second decision: with one discarded cycle two H slicers
   missed the long-run levels at tt_0p700v_25c while the top codes'
   thresholds still ran outwards in the first cycles, before the gate lines
   had 2 pF.

Draws keyed by device name
   Every delvtrand came from one generator per seed in netlist order, so a
   device added to one block reshuffled every later draw. Each device now
   draws from a generator seeded by a SHA-256 of the seed, the block's role
   and the device's name. This reshuffled every seed once, so the seeds of
   earlier notes are not the same samples.

The better code of a pair saturates at a large step
   With the old trim three slicers kept trim 0 with about 4 mV left, because
   across its 8 mV sign change both windows were over 99% one-sided with
   1 mV of noise and the two imbalances tied. The logic can tell the better
   code only when one of the pair lies within about 2.5 noise sigmas, which
   the trim pair's 2 to 3.7 mV steps give.

Cost of the mismatch bench
   The bench cost 26 to 34 CPU-minutes a corner with eight front ends a deck,
   PULSE clocks, two discarded cycles and a final search at 0.5 ps. With one
   front end a deck, B-source clocks at 64 steps a period, one discarded
   cycle and the final search at 1 ps it cost 12.9 to 14.6 CPU-minutes a
   corner in the clean-clone run of b6707af and 12.7 to 16.0 in that of
   fa911aa, against its budget of 12. At
   tt_0p700v_25c the decks held about 64,000 front-end time points: trim 0
   8,000, the ends 13,500, the codes about the crossings and the later
   rounds 24,000, the final searches at 1 ps 14,000 and the reach tests
   8,000, at about 12 ms each on a loaded machine. The final search needs
   1 ps, since at 1.95 ps the decisions near a threshold cross back and forth
   over up to 1 mV, and the calibration must measure every code it visits,
   so 12 CPU-minutes would leave the ends or the crossings about 2
   CPU-minutes short.

Trim range against the total offset
   With cal high the front end leaves 8 to 18 mV rms at the slicer inputs and
   the slicers add about as much, 19 to 26 mV in all. The trim reaches 42 to
   53 mV under mismatch, so one seed at ss_0p665v_m40c stops with "offset
   out of range". The trim's full scale must roughly double, or the front
   end's offset come down.

Bias block mismatch spreads the front end
   The beta multiplier's core had 4- and 16-fin devices, whose threshold
   sigma (about 17 mV) is comparable to the 46 mV across its resistor. At
   typical nbias was 0.307 V for seed 1000 and 0.450 V for seed 1001, and the
   long-run levels at the slicer ranged from 52 to 218 mV, so many H slicers
   could not reach their own seed's levels. The core is now sized for
   mismatch (see Front end).

No truncation error from the OSDI model
   The step stays at its maximum. An early comparison read the thresholds
   as moving with about the square of the step (up to 5.0 mV at 2 ps
   against 0.5 ps); the ramps above show a hysteresis band instead.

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
   same balance made the operating point fail at ff_0p735v_m40c. The
   capacitors were later removed, because they gave the slicer a memory of
   its last decision (see Slicer), and the faster loop keeps the select step
   out of the evaluation.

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

Clock bench sources and solver
   The clock bench ran 10 ns at a 1 ps step with PULSE sources and the
   default sparse solver: 10,894 time points, 35,178 Newton iterations and
   128 CPU-seconds at tt_0p700v_25c. The run is 92% device evaluation, so
   ``.options klu`` saved only 6%. The clock sources are now B sources with
   the same trapezoids, as in the lane, which set no breakpoints, and the
   deck uses KLU.

Duty window of the clock bench
   A 6 ns run measured from 4 ns put the duty of clkb 0.025% above the 10 ns
   deck at ss_0p665v_125c with doubled wires. There the duty of a single
   period, edge to edge, is still 0.045% above its final value at 4 ns,
   0.008% at 5 ns and 0.001% at 6 ns (10 ns run with B sources). A second
   error came from the window's start: the time-share integral begins at the
   first time point after the window opens, up to one step late, which moves
   the duty of a 2 ns window by up to 0.025%. The supplies' PWL now holds a
   corner at 5 ns, so a time point falls exactly there, and the bench runs to
   7 ns and measures the 16 periods from 5 ns.

Step of the clock bench
   A 1.5 ps step took 50 against 72 CPU-seconds and kept the figures at
   ss_0p665v_125c, but moved the duty by 0.037% and the insertion by
   0.076 ps at ss_0p665v_m40c. The step stays at 1 ps.

   ==========================  ================  ================  ==========  ==========
   Clock bench                 Duty (%)          Change (%)        Insertion   Change
                               clk, clkb         clk, clkb         (ps)        (ps)
   ==========================  ================  ================  ==========  ==========
   tt_0p700v_25c               49.838, 49.838    -0.005, +0.007    47.360      +0.003
   tt, wirefactor 2            49.915, 49.918    -0.009, +0.006    66.624      +0.008
   ss_0p665v_125c              49.549, 49.548    -0.006, +0.006    61.952      +0.004
   ss_0p665v_125c, wf 2        49.590, 49.589    +0.010, -0.005    86.718      -0.001
   ss_0p665v_m40c              50.097, 50.107    -0.015, +0.007    57.519      +0.016
   ss_0p665v_m40c, wf 2        50.175, 50.181    -0.001, -0.008    82.231      +0.014
   ff_0p735v_m40c              49.991, 49.988    -0.004, +0.006    36.315      +0.001
   ff_0p735v_m40c, wf 2        50.006, 50.008    -0.009, +0.005    50.945      +0.001
   ==========================  ================  ================  ==========  ==========

   Changes are against the clean-clone run of 1d9ca99 (``signoff sim
   signoff/agrrx.toml clock --corner C``, schematic).
   Skew moved by 0.01 ps or less, swing by 0.06 mV or less and power by
   0.07 uW or less. At ss_0p665v_m40c the operating point still comes from
   the supply ramp and ``uic``, which are unchanged.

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

Where a lane run spends its time
   At bc7d1f0 a lane run cost about 16.5 CPU-minutes when its steps were
   timed one by one at tt_0p700v_25c, and about 28 in the clean-clone CI run
   with sixteen ngspice processes on eight cores. The transient spent 92% of
   its time evaluating devices: 15,249 time points for 21.8 ns (the 2 ps limit
   alone gives 10,900) at 3.6 Newton iterations a point. The demux holds 812
   of the lane's 1,316 FinFETs, the DFE with its four slicers 448, the front
   end 32 and the clock path 24, and a 4.5 ns run without the demux took 52
   against 146 CPU-seconds.

Source corners as breakpoints
   ngspice puts a time point on every corner of a PULSE or PWL source and
   then cuts the next step to a tenth of the maximum, and the lane has five
   clock sources and a transmitter edge in about every other bit. The lane's
   sources are now B sources with the same trapezoids through the same
   50 ohm, which set no breakpoints. The transient at tt_0p700v_25c then took
   10,928 time points and 575 CPU-seconds against 15,249 and 756.

   ============================  ==========  ==============  ===========
   Lane at tt_0p700v_25c         Eye (mV)    Against 1 ps    CPU-seconds
   ============================  ==========  ==============  ===========
   1 ps, PULSE and PWL sources   191.73      reference       1,151
   2 ps, PULSE and PWL sources   190.13      -0.83%          756
   2 ps, B sources               190.93      -0.42%          575
   3 ps, B sources               188.40      -1.74%          417
   ============================  ==========  ==============  ===========

   The 3 ps run misses the 1% bound, so the lane stays at 2 ps. Looser abstol
   and vntol saved 2% of the Newton iterations only.

Solver options for the lane
   The transient sits on its 2 ps limit from start to end and takes 3.8
   Newton iterations a point, 92% of its time in device evaluation. The
   lane's own deck at tt_0p700v_25c with doubled wires, cut to 21 ns, with
   one change each:

   ====================================  ==========  ==========  ===========  ===============
   Transient, 21 ns                      Points      Iterations  Eye          Eye, DFE off
   ====================================  ==========  ==========  ===========  ===============
   present options, 2 ps                 10,515      39,857      188.09 mV    191.40 mV
   ``reltol=2e-3``                       10,515      38,923      -0.08%       -0.68%
   ``method=gear``                       10,520      40,584      -0.02%       -2.03%
   2.25 ps step                          9,348       36,298      -0.49%       -0.15%
   2.5 ps step                           8,415       33,355      -0.07%       -1.01%
   ====================================  ==========  ==========  ===========  ===============

   Whole lane runs at 2.25 ps moved the eye by -0.64% at tt_0p700v_25c,
   -0.48% at tt with doubled wires and +0.18% at ss_0p665v_125c with doubled
   wires against 2 ps. With the 0.42% that 2 ps already differs from 1 ps,
   2.25 ps leaves no room under the 1% bound, so the lane stays at 2 ps.
   ``bypass=1`` changed no iteration count. The eye's change with the step
   is not monotonic, because the inner eye is set by a single sample.

Whole steps a UI
   Those comparisons ran with B-source clocks on a step that does not divide
   the period, so the clock edges met the time grid at two phases in turn
   (see Slicer). The lane now runs at 32 steps a UI (1.95 ps). Against 64
   steps a UI, on the circuits of b6707af (``signoff sim signoff/agrrx.toml
   lane`` with the step changed, schematic):

   ==========================  ==================  ==================  ===========
   Lane                        32 steps a UI       25 steps a UI       CPU-min,
                               (eye, DFE off)      (eye, DFE off)      32 / 25
   ==========================  ==================  ==================  ===========
   tt_0p700v_25c               +0.54%, +0.53%      -0.70%, -0.69%      10.2 / 9.1
   ss_0p665v_125c, wf 2        -0.54%, -0.56%      -0.86%, -0.89%      10.7 / 8.5
   ==========================  ==================  ==================  ===========

   Latency and the level-1 capture moved by under 0.02 and 0.2 ps. 25 steps
   a UI would save about a tenth of a lane run but leaves 0.1% of the 1%
   bound, so the lane stays at 32.

Length of the lane record
   The lane sends 264 bits (256 compared after the eight skipped) and its
   tail is 4.0 ns, so the record is 21.5 ns. A 2.5 ns settle changed only
   the first compared bits, which carry the channel's start-up from the idle
   level, so the settle stays at 3 ns. The word that holds the last compared
   bits (256 to 263) is read 3.32 to 3.34 ns after the last bit is sent in
   all eight lane runs of 1d9ca99, and the flight search correlates only the
   bits that arrive inside the record at its longest flight (3.5 ns). The
   tail stays at 4.0 ns, since 3.5 ns saved 2% of the run and left 0.16 ns
   between the last word and the record's end.

Block runs for the model
   The clock run measures 4 periods after its 3 ns settle instead of 12, and
   fails when the insertion still moves by more than 0.5 ps over them (a 2 ns
   settle left 0.8 ps at ss_0p665v_125c with doubled wires). The threshold
   search stops after 14 cycles instead of 16, at most 0.3 mV from where 16
   would end, and Verilator builds the model unoptimised (28 against 46
   CPU-seconds), its runtime library too (another 5 CPU-seconds). The clock
   run's sources are B sources, which moved the insertion by 0.004 ps and
   the duty by 0.001%. The threshold search keeps its PULSE clock: B sources
   there moved thresholds by up to 1.6 mV (thr codes -127, 96 and 127),
   because the StrongARM's decision moves with where the time points fall.

Level-1 capture without a scan in the lane
   The lane no longer scans the first demux level's setup and hold (49
   CPU-seconds a run). The level's setup and hold are a stated requirement,
   27.5 ps and 2.5 ps (``LEVEL1_SETUP`` and ``LEVEL1_HOLD`` in
   ``agrrx/demux.py``). The demux bench's own scan must stay inside it at
   wirefactor 1 and 2, and the lane's capture window must leave it on both
   sides. The scans gave setup 10 to 15 ps and hold -5 to 0 ps over the
   corners, and 25 ps of setup at ss_0p665v_125c with doubled wires, which
   sets the requirement.

Cost of a lane run now
   CPU-seconds at tt_0p700v_25c, each step timed on its own with six to
   eight of the machine's cores busy:

   ==============================  ======================  ======================
   Step                            bc7d1f0                 now
   ==============================  ======================  ======================
   front end, DC and 8 AC runs     about 12                about 12
   threshold search, 9 slicers     55 (16 cycles)          56 (14 cycles)
   clock run                       68 (4.5 ns)             60 (3.5 ns)
   Verilator build, model runs     47                      37
   level-1 setup and hold scan     49                      none (demux bench)
   whole-lane transient            756 (21.8 ns)           603 (21.5 ns)
   whole lane bench                about 990               749
   ==============================  ======================  ======================

   The lane bench's own ``cpu_minutes`` was 12.5 at tt_0p700v_25c and 11.1 at
   ss_0p665v_125c with doubled wires, not the 10 aimed at. In the clean-clone
   run of b6707af, at 32 steps a UI and with ten slicer devices fewer, the
   eight runs took 9.6 to 11.6 CPU-minutes, 2.2 to 2.5 of them in the block
   runs and Verilator and 7.3 to 9.1 in the transient. What is left is set by
   the step and the devices, two thirds of them in the demux.

Level-1 capture with doubled wires
   In the clean-clone run of 5e87662 the first demux level sampled the
   retimed streams 0.63 ps inside its stated 2.5 ps hold at ss_0p665v_m40c
   with every wire capacitance doubled, and left 2.4 ps at ss_0p665v_125c
   (stretch row ``demux_capture_margin_wires2x``); at wirefactor 1 the
   margin is 17 to 39 ps. The clock wire's insertion grows by about 20 ps
   with doubled wires while the demux clocks keep their fixed delay to the
   source. No bit was lost (errors_wires2x 0 at every corner). The fix is the
   one the plan names: ck4 retimed or divided from the far-end clock inside
   the IP. In the clean-clone run of b6707af the margin with doubled wires
   is 9.7 to 35.1 ps at every corner (15.6 ps at ss_0p665v_m40c). That run
   changed the lane's step to 32 a UI, the slicer's DACs and the SR latch
   together, and which of them moved the capture was not measured.

Threshold search at the crossed corners
   At ff_0p735v_m40c's process, 0.735 V, 125 C and slow passives, source
   stepping printed a singular matrix at one SR latch output of the search
   as a warning and then completed, and the bench stopped on the word. The
   latch and slicer outputs are now held by .ic through the operating
   point, and a singular matrix printed as a warning no longer fails a run
   (every other failure word still does). With the trim-pair slicer the
   same warning came at a precharge node at ss_0p665v_m40c and
   ff_0p735v_m40c, and the lane then ran to 0 errors at both. At
   ss_0p665v_125c's process with fast passives a search from zero ran away
   at thr -127 to -596 mV, beyond its range, while one started at -0.3 V met
   the threshold at -435 mV. Each thr search now starts at 0.3 V times its
   code over 127 and keeps 0.6 V of range either side.

Top thr codes move while the slicer is clocked
   The thresholds at the top thr codes keep moving outwards for nanoseconds
   once the clock runs: at tt_0p700v_25c code 127 reads +-308 mV in a search
   from the operating point and +-526 mV when the search starts after 1 ns
   of clocking, while codes 0 and 64 and the trim codes move by under 4 mV.
   The model's table therefore holds the top codes as they are in the first
   2 ns of clocking, so ``class_level_fs`` used the smaller, early full
   scale. The cause was the thr gate line's kick (see Slicer), and with 2 pF
   on each line the top codes no longer run away.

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

Logic sequence and checks
-------------------------

Time-outs that no case reached
   With the calibration and training time-outs forced never to fire, every
   logic case still passed, because only the no_lock case ever ran into a
   time-out. The bench now has a case for each. cal_timeout puts 40 mV of
   offset on slicer ol and sets CAL_TIMEOUT to 200, so the L pair is cut
   short after el has stopped (about 78 word clocks into the pair) and well
   before ol would (about 338). It expects "calibration time-out" on slicer
   3. train_timeout sets TRAIN_TIMEOUT to 150 and expects "training
   time-out" on slicer 0. Both compare CYCLES with the word clock of FAIL
   seen by a monitor in the bench, and FAIL with the time-out counted from
   the state where its timer starts.

   These cases showed that every time-out fired one word clock late. The
   timer was compared with the time-out before its increment, so a state
   ran for TIMEOUT + 1 word clocks. The compare now uses the incremented
   timer, and a state that has run for its time-out ends in FAIL on that word
   clock. The logic fault now plants a training time-out that never fires
   (``tests/faults/training_timeout.patch``), and train_timeout fails on it.

Training's errors in the PRBS count
   The error count runs from lock, and training forces the H slicers and so
   corrupts the data on purpose. The new bench on the old RTL read 10,393
   errors at DONE. Clearing the count on the word that enters HOLD is not
   enough, because the words then in the pipeline still carry forced
   decisions. Training now ends in a release phase: force is released, the
   next word writes the held thr codes, and after SETTLE_WORDS plus five
   words the sequence enters HOLD, raises DONE and clears the count while
   lock is kept. prbs_count_at_done reads 0 at DONE and exactly 1 after one
   flipped bit.

PRBS select in CTRL
   PRBS_SEL was bit 1 of CTRL, so the write that started the margin scan
   (CTRL = 0x4) also selected PRBS7, and a PRBS31 link read about a thousand
   errors at the trained codes. PRBS_SEL now has its own register at 0x044.
   It is held while a sequence or a margin scan runs, and a write in that
   time returns PSLVERR and changes nothing. We chose PSLVERR over a silent
   ignore so that firmware sees the refused write.

PRBS_CLEAR and lost lock in training
   A PRBS_CLEAR during training dropped lock, and the run ended thousands of
   words later with "training time-out". PRBS_CLEAR is now ignored while a
   sequence or a margin scan runs, because both count on the lock. The
   checker drops lock only when it is cleared, so a lost lock in TRAIN can no
   longer come from the bus. The sequencer still checks lock in every
   training word and stops with "no lock" at the first word clock that sees
   it low. lost_lock_in_training holds the checker's lock output low for two
   word clocks with a force in the bench, which is the only way left to lose
   lock, and expects "no lock" within two word clocks.

Logic checks that could not fail
   The margin case compared the TRIM and THR registers before and after the
   scan. The scan drives the slice through the pin mux and never writes those
   registers, so a mux left at the last offset passed. The case now decodes
   the slice's trim and thr pins after the scan and compares them with the
   trained codes, and so does margin_scan_prbs31.

   The Icarus reset test looked only at the pins. It now also reads every
   mapped address (0x000 to 0x044) and the whole margin table over APB after
   the release, and reset_unknown adds every unknown bit of PRDATA and
   PSLVERR in those reads. With the resets of the cycle counter and the level
   registers removed it reads 48 (16 bits each of CYCLES, LEVEL_E and
   LEVEL_O).

Depth of the training path
   The stock flow at the slow corner left -0.3 to -0.4 ns of setup slack on
   clk_word, on the path from the class register through two 16-bit ones
   counts, the saturating window sum and the threshold update. Yosys
   (``read_slang rtl/*.sv --top rx_logic; synth -top rx_logic; ltp -noff``)
   gave that path 104 cells on the RTL of c2bb9a4, the longest in rx_logic.
   The path is now cut in three places:

   - the word values of both phases are registered, and the settle before
     each window has one word more to cover the register;
   - each window's codes are decided one word after its last word is summed,
     from the registered sums;
   - the held thr codes are computed in the release phase from the registered
     pair sums.

   The same yosys run now gives 40 cells as the longest path in rx_logic
   (from CAL_WORDS through the trim imbalance to the trim register). Two
   paths of 57 and 52 cells that then led the list were cut as well. The
   APB decode of PRBS_CLEAR reached the error count through the checker's
   expected bits, so PRBS_CLEAR is registered and acts one word clock after
   the write. The error count added the checker's unregistered error bits
   after the reference's shift and a 32-bit popcount, so it now adds the
   registered error bits, one word later. rx_sequencer alone goes from 103
   to 40 cells.

   Each calibration and training window is two words longer. The model bench
   (``signoff sim signoff/agrrx.toml model --corner tt_0p700v_25c``) trained
   to DONE in 1,497 word clocks, against 1,292 in the README's clean-clone
   run of the old RTL. The mismatch bench, whose calibration runs on the same
   sequencer, gave at tt_0p700v_25c a worst trimmed offset of 2.47 mV (2.55
   in that run), no calibration failures and no reach failures (``signoff
   sim signoff/agrrx.toml mismatch --corner tt_0p700v_25c``, 10.7
   CPU-minutes).

   As a rough check of the slack we mapped both netlists with yosys and abc
   onto the kit's LVT SS NLDM libraries and ran OpenSTA with ideal clocks,
   no wire load and no buffering (clk_word 2,000 ps, clk_demux 1,000 ps,
   APB inputs and outputs at 400 ps). The worst clk_word register path went
   from -1,164 ps to +276 ps. Both paths begin with about 770 ps on an
   unbuffered high-fanout register output that a placed design would
   buffer, so only the difference is meaningful. The stock flow was not run.

Records of the new checks
   Each check was run on the RTL before the repair or on a mutant, and on
   the repaired RTL. The mutants are patches in ``tests/mutants/``, each
   headed as a deliberate test bug. ``make mutants`` (``tests/mutants/run.py``)
   copies agrrx/, benches/, model/, rtl/ and tests/cases/ for each one,
   applies the patch with ``git apply``, runs ``python3 -m agrrx.logicbench``
   in the copy, and reported every named check failing (``mutants_missed =
   0``, eight mutants, 23.5 CPU-minutes). Inside the repository's build/
   folder ``git apply`` first skipped every path without an error, so the
   runner now stops git's search for a repository at the copy's parent and
   fails unless git reports the patch applied. The old-RTL runs used the same copy with rtl/ taken from commit
   c2bb9a4 (``git archive c2bb9a4 rtl``) and gave failures = 9, cases = 20,
   reset_unknown = 0. Three of those nine (apb_errors, register_reset,
   prbs31) fail only because PRBS_SEL moved to 0x044. The fault ran the same
   way with ``tests/faults/training_timeout.patch`` applied (failures = 1,
   train_timeout). The runs after the repair are ``signoff sim
   signoff/agrrx.toml logic`` (failures = 0, cases = 20, reset_unknown = 0,
   2.28 CPU-minutes).

   ==========================  ============================  ===========================================  ======
   Case or check               Mutant or old RTL             Before                                       After
   ==========================  ============================  ===========================================  ======
   cal_timeout                 old RTL                       FAIL 201 word clocks after the L pair's      pass
                                                             start, CAL_TIMEOUT 200
   cal_timeout                 cal_timeout_never             FAIL, HOLD after 1,362 word clocks           pass
   train_timeout               old RTL                       FAIL 151 word clocks after TRAIN,            pass
                                                             TRAIN_TIMEOUT 150
   train_timeout               fault training_timeout        FAIL, HOLD after 1,161 word clocks           pass
   prbs_count_at_done          old RTL                       FAIL, 10,393 at DONE, 10,394 after one       pass
                                                             flipped bit
   prbs_count_at_done          count_kept_at_hold            FAIL, 11,786 at DONE, 11,787 after one       pass
                                                             flipped bit
   margin_scan_prbs31          old RTL                       FAIL, 0x044 unmapped, no lock                pass
   margin_scan_prbs31          prbs_sel_written_busy         FAIL, no PSLVERR on either write, the        pass
                                                             first switched the checker to PRBS7 and
                                                             LOCK ended with "no lock"
   prbs_clear_in_training      old RTL                       FAIL, "training time-out"                    pass
   prbs_clear_in_training      prbs_clear_busy               FAIL, "no lock"                              pass
   lost_lock_in_training       old RTL                       FAIL, HOLD and DONE                          pass
   lost_lock_in_training       lost_lock_ignored             FAIL, HOLD and DONE                          pass
   margin_scan (pins)          old RTL                       pass                                         pass
   margin_scan (pins)          margin_mux_left               FAIL, thr pins at 127, trained 1 and -1      pass
   margin_scan_prbs31 (pins)   margin_mux_left               FAIL, thr pins at 127, trained 1 and -1      pass
   reset_unknown               old RTL                       0                                            0
   reset_unknown               unreset_cycles_levels         48                                           0
   offset_positive, _negative  trim_direction                FAIL, both                                   pass
   ==========================  ============================  ===========================================  ======

   The old RTL restores the pins after the scan and resets every register,
   so the pin check and the APB reads are shown only by their mutants. With
   unreset_cycles_levels the Verilator bench's register_reset case failed as
   well, because CYCLES kept 0x2b6 from the case before. No mutant failed a
   case other than those named here.

Lock search and the second logic repairs
----------------------------------------

Lock on a channel whose eye only the DFE opens
   The sequencer set thr to +-h1 at RESET_LEVEL.H1 (0) and waited for lock
   before training. On a channel whose first post-cursor exceeds its main
   cursor the (1,0) class lies above zero and the (0,1) class below, so no
   word is clean at h1 = 0 and the sequence stopped with "no lock". The logic
   bench's case dfe_only builds such a channel from the model at typical:
   each boost's symbol response plus 1.1 times itself one UI later, which
   gives a main cursor of 181.2 mV and h1 of 198.6 mV at the even sampling
   phase (linear, before the limit).

   We measured the range of h1 that locks on this channel with a scratch
   copy of the bench (not committed) that ran the whole sequence from reset
   with H1_STEP = 0 and RESET_LEVEL.H1 = 0, 2, 4, ..., 126. It locked and
   reached HOLD for every h1 from 38 to 70 and for none outside, and always
   trained thr_eh to 44. The range is 33 codes wide and lies above the
   trained code, because the (1,1) class, which limits near 110 mV, leaves
   more room than the (1,0) class with its inter-symbol interference.

   The sequencer now searches: at each lock time-out h1 steps up by
   RESET_LEVEL.H1_STEP (reset value 16, under half of the 33-code range),
   both phases' thr follow, and after a settle the checker restarts. The last
   attempt is at 127, and "no lock" stands only after it has timed out.
   Training starts from the h1 that locked. On dfe_only the search locks at
   h1 = 48 after 0, 16 and 32 failed, and trains thr_eh and thr_oh to 44,
   within one code of the model's midpoint of the (1,1) and (1,0) means (43
   at the trained trim). With the reset values "no lock" now comes 9 x 512 =
   4,608 word clocks after LOCK is entered, and the no_lock case checks that
   count exactly and the thr pins' walk 0, 16, ..., 112, 127. On the
   specification's channel the first attempt locks, so the training time is
   unchanged.

PRBS_CLEAR with MARGIN_START, and a scan without lock
   CTRL = 0xC (MARGIN_START and PRBS_CLEAR) was taken whole, because busy was
   still low at the write. The registered clear reached the checker on the
   scan's first word, the checker counted no errors until it relocked, and
   the margin table read 0 where errors were never counted. rx_logic now
   holds back a registered clear while the sequencer or the scan runs, so a
   clear written with START or MARGIN_START never reaches the checker.

   A scan can still start while the checker relocks (PRBS_CLEAR, then
   MARGIN_START at once). rx_margin now marks a point whose measurement saw
   any word without lock, from the lock of the word its error bits describe
   as well as the present one, and the table reads 0xFFFF there, as a
   saturated count does.

Writes while a sequence runs
   BOOST, TRIM, THR_E and THR_O were writable at any time and the sequencer
   applied a code override in any state. They now refuse writes with PSLVERR
   while a sequence or scan runs, as PRBS_SEL does. The four busy_write cases
   write during a sequence and expect PSLVERR and a run that ends with the
   normal case's codes and CYCLES, which holds only if the write changed
   nothing, because the model and the transmitter are restarted with the
   same seeds for each case.

DONE and FAIL together
   A time-out on the word that ends the release set DONE from the release
   and FAIL from the time-out. Every path to FAIL now clears DONE. The case
   timeout_at_release takes the run's TRAIN-to-HOLD span from a first run
   with the same register write ahead of START (a first version took the
   span from the normal case, whose data meets the sequence three word
   clocks earlier, and passed on the old RTL because its span differed).

Counting after the scan and a new polynomial
   The scan left its own errors in PRBS.ERRORS (18,180 after a scan at the
   held codes). After its last point the scan now returns the trained codes,
   waits SETTLE_WORDS plus four words, and clears the count with lock kept
   before MARGIN_DONE rises. A PRBS_SEL write that changes the polynomial
   now clears the checker one word clock later, so it relocks on the new
   polynomial instead of counting against the old one.

   margin_scan now also writes THR_E after the scan and checks that the pins
   follow. Since the scan returns to the trained codes, a pin mux left on the
   scan (mutant margin_mux_left) no longer shows at the end of the scan, only
   when a later write does not reach the pins.

Records of the second repairs
   Each new case was run on the RTL of ad4bbbe (rtl/ from ``git show
   ad4bbbe:rtl/...`` in a copy of agrrx/, benches/, model/ and tests/cases/,
   then ``python3 -m agrrx.logicbench``: failures = 11, cases = 31,
   reset_unknown = 0) and on the mutants of ``tests/mutants/``, and passes on
   the repaired RTL (``signoff sim signoff/agrrx.toml logic``: failures = 0,
   cases = 31, reset_unknown = 0, 3.43 CPU-minutes beside other runs).
   ``python3 tests/mutants/run.py`` on the repaired RTL caught all eleven
   mutants (``mutants_missed = 0``, in two runs: the first found three
   mutants whose context had changed, which were written again on the new
   RTL, and margin_mux_left, which the scan's return made invisible at the
   end of the scan and which the THR write after the scan now catches).
   register_reset also fails on the old RTL, because RESET_LEVEL gained
   H1_STEP. timeout_at_release was run on the old RTL in the scratch copy
   above.

   ========================  ========================  ============================================  ======
   Case                      Old RTL or mutant         Before                                        After
   ========================  ========================  ============================================  ======
   dfe_only                  old RTL                   FAIL, "no lock", thr 0                        pass
   no_lock                   old RTL                   FAIL, one attempt at h1 = 0, none at 127      pass
   no_lock                   lock_timeout_doubled      FAIL 9,216 word clocks after LOCK, 9 steps    pass
                                                       of 512
   margin_start_with_clear   old RTL                   FAIL, lock low 579 word clocks of the scan,   pass
                                                       table 0 on the low side
   margin_start_with_clear   clear_with_start          FAIL, lock low 579 word clocks, table 0xFFFF  pass
                                                       on the low side
   margin_unlocked           old RTL                   FAIL, table 0 before the relock               pass
   busy_write_boost          old RTL                   FAIL, no PSLVERR, thr +-8 for +-1, CYCLES     pass
                                                       2,058 for 1,463
   busy_write_trim           old RTL                   FAIL, no PSLVERR, trim 5 for 0                pass
   busy_write_thr_e          old RTL                   FAIL, no PSLVERR, trim -11 for 0              pass
   busy_write_thr_o          old RTL                   FAIL, no PSLVERR, trim -11 for 0              pass
   timeout_at_release        old RTL                   FAIL, TRAIN_TIMEOUT 1,267, DONE 1 and FAIL 1  pass
   settle_zero               old RTL                   pass                                          pass
   settle_zero               settle_short              FAIL, "input not quiet", 2 of 8 words stale   pass
   count_after_scan          old RTL                   FAIL, 18,180 after the scan                   pass
   prbs_sel_in_hold          old RTL                   FAIL, lock kept, 35,423 errors                pass
   margin_scan (THR write)   margin_mux_left           FAIL, pins at 1 and -1 after THR 4 and -4     pass
   ========================  ========================  ============================================  ======

   The old RTL already has a settle that covers the word-value register, so
   settle_zero is shown only by its mutant, on which the first window at
   each end of the trim range counts a word of the codes before and
   calibration stops with "input not quiet".

Cal gates, cal leak and slicer-input wiring
-------------------------------------------

With cal high the termination's series transmission gates are off and its
shunt gates hold the CTLE inputs at vcm. A live input can then reach the
slicers only through the off series gates. The device model carries no
drain-to-source capacitance, so until now that path was subthreshold leakage
alone, and the cal residual read 1e-7 to 2e-3 mV. We now add an estimated
drain-to-source capacitance across every cal gate, measure the residual per
leg as well as differentially, and take the model's cal leak from a block run
at the corner. All figures below are schematic.

Drain-to-source capacitance of the cal gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We read the following in the kit and the flow platform:

* The ASAP7 model cards (``$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm``, SS
  and FF alike) set ``cgeomod = 0``, ``cfs = cfd = 0`` and
  ``cgso = cgdo = 1.6e-10`` F/m, and leave ``cdsp`` at its default of zero
  (``$PDK_ROOT/asap7/bsimcmg/bsimcmg_parameters.include``: "Constant
  drain-to-source fringe capacitance"). With ``hfin`` 32 nm and ``tfin``
  6.5 nm the gate-to-drain overlap and fringe is 11.3 aF a fin, and nothing
  couples drain to source.
* The design rules (``$PDK_ROOT/asap7/docs/asap7_drm.pdf``) give a gate pitch
  of 54 nm (GATE.S.1), a gate length of 20 nm (GATE.W.1), a fin pitch of
  27 nm (FIN.S.1) and a least LISD width of 24 nm (LISD.W.1). An 8-fin
  finger therefore has two contact bars 216 nm long facing each other across
  the gate, and M1 straps above them 36 nm apart.
* The kit's extracted low-threshold cells
  (``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_L.sp``, Calibre xACT 3D,
  typical) hold coupling capacitors between nets. We scanned every transistor
  whose drain and source are both signal nets and summed the coupling between
  those two nets over the fins of the gates between them. Of 763 such net
  pairs, 181 carry a coupling capacitor, at 1.2, 1.5, 3.0, 4.1 and 4.4 aF a
  fin at the 10th, 25th, 50th, 75th and 90th percentiles. The other pairs are
  mostly uncontacted diffusion inside a stack, which the cal gates do not
  have. The sums include some routing, so the median leans high.
* The platform's OpenRCX rules (``$FLOW_HOME/platforms/asap7/rcx_patterns.rules``,
  ``Metal 1 OVER 0``) give 0.055 fF/um between M1 lines 36 nm apart, or 12 aF
  for two 216 nm straps. The contact bars across the gate top make the rest.

We take 3 aF a fin, the median, or 0.024 fF a finger of 8 fins, about a
quarter of the gate's own fringe to the drain. ``circuits/termination.sp``
places nf times this across each of the eight cal gates (12 fingers for the
PMOS, 4 for the NMOS), 0.384 fF across each series transmission gate.

The capacitance is a layout parasitic of the contacts and first metal, like
the 0.15 fF on every local net, so it is scaled by ``wirefactor`` and not by
``cfactor``, which spreads the drawn capacitors. The doubled-wire study then
also doubles it.

The shunt gates get the same capacitance. With cal high they are on, so it
does nothing there. With cal low it loads each CTLE input with 0.384 fF to
vcm, small against the gate of the CTLE's 480-fin input device. The frontend
bench at tt_0p700v_25c (``signoff sim signoff/agrrx.toml frontend``, with the
new wiring load too) gives 4.260 and 9.021 dB of peaking at boost 0 and 7,
against 4.264 and 9.028 dB in the README's clean-clone run of fa911aa.

Cal residual per leg and differentially
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cal_residual bench now also takes each slicer input's level with cal high
before the first bit reaches the pads, and prints the larger excursion of
either leg from its own quiet level over the same window as the differential
residual (``residual_leg_mv``). A leak that moves both legs alike cancels in
the difference and shows in this figure. The new row ``cal_residual_leg``
holds it to the differential row's 5 mV, because the calibration reads every
slicer at its quiet level.

"Before" is the bench with the per-leg measure on a copy of c2bb9a4 (no
drain-to-source capacitance, 4 fF of slicer-input wiring). "After" is this
change. Each figure comes from one ``signoff sim signoff/agrrx.toml
cal_residual --corner NAME`` run, 50 to 60 CPU-seconds each.

.. list-table:: Cal residual with live PRBS7 through the channel, boost 7, schematic
   :header-rows: 1

   * - Corner
     - Differential before
     - Per leg before
     - Differential after
     - Per leg after
     - Open signal after
   * - tt_0p700v_25c
     - 2.03e-6 mV
     - 0.020 mV
     - 0.380 mV
     - 0.210 mV
     - 105.5 mV
   * - ss_0p665v_125c
     - 2.11e-3 mV
     - 0.023 mV
     - 0.522 mV
     - 0.282 mV
     - 124.7 mV
   * - ss_0p665v_m40c
     - 1.97e-7 mV
     - 0.010 mV
     - 0.523 mV
     - 0.272 mV
     - 82.4 mV
   * - ff_0p735v_m40c
     - 1.21e-7 mV
     - 0.024 mV
     - 0.223 mV
     - 0.135 mV
     - 86.1 mV

Every row is met at every corner, with about ten times margin, so the switch
was left as drawn. With every wire and coupling capacitance doubled
(``--at wirefactor=2.0``) at ss_0p665v_m40c the residual is 1.03 mV
differentially and 0.53 mV per leg. The residual now scales with the
capacitance and barely with temperature (0.522 and 0.523 mV at the two slow
corners), where before it rose a thousandfold from 25 to 125 C.

Before the change the per-leg figure was a common-mode step of 10 to 24 uV
that held through the whole window (the largest and smallest excursion had
the same sign), so the per-leg measure reads a common-mode shift that the
differential one cannot. After the change each leg carries half the
differential residual plus that step.

The per-leg residual of 0.135 mV at ff_0p735v_m40c is under a thirtieth of
its 5 mV limit, and signoff read it as a value printed without its prefix.
The bench lists both residuals in ``as_printed``.

Cal leak in the model
~~~~~~~~~~~~~~~~~~~~~

``model/rx_frontend_model.sv`` multiplies the limited front-end output by
``cal_leak`` while cal is high, so ``cal_leak`` is the residual over the open
signal at the slicer input. It was typed as zero in ``agrrx/modelbench.py``.
The model bench's block runs now measure it at the corner:

* An AC run of the front end at boost 7 (``blocks.cal_leak_deck``), 161
  points from 0 to 8 GHz, first with cal high and then with cal low. The
  largest ratio of the two slicer-input transfers over that band is the
  small-signal leak. It rises with frequency, as through a capacitor, and
  peaks at 8 GHz at every corner. Above Nyquist the channel has already lost
  more than 14 dB.
* The residual is far too small to be limited, while the open signal is
  limited by the gain stage. The small-signal leak is therefore multiplied by
  the main cursor of the boost-7 symbol response over what A tanh(x/A) leaves
  of it (``blocks.compression``), from the same corner's front-end runs. The
  model's cal-high output at the main cursor then equals the linear leak of
  the main cursor.

We compared this with the cal_residual bench's own transient (residual over
open signal, printed as ``cal_residual.cal_leak``). The AC figures come from
the same functions as the model bench, called at each corner outside signoff
with signoff's corner headers and this change's netlists. At tt_0p700v_25c
the model bench itself wrote the same value.

.. list-table:: Cal leak at boost 7, schematic
   :header-rows: 1

   * - Corner
     - Small-signal leak (8 GHz)
     - Compression
     - cal_leak (model)
     - Transient ratio
   * - tt_0p700v_25c
     - 2.29e-3
     - 1.715
     - 3.93e-3
     - 3.61e-3
   * - ss_0p665v_125c
     - 3.35e-3
     - 1.488
     - 4.98e-3
     - 4.19e-3
   * - ss_0p665v_m40c
     - 2.79e-3
     - 2.416
     - 6.74e-3
     - 6.34e-3
   * - ff_0p735v_m40c
     - 1.55e-3
     - 1.780
     - 2.75e-3
     - 2.59e-3

The model's figure is 6 to 19% above the transient's at every corner, so it
errs on the side of a larger leak. The small-signal ratio alone would be 1.25
to 2.3 times low. The AC run costs 1.0 to 2.7 CPU-seconds a corner (under
0.05 CPU-minutes) against 7.6 to 18.9 CPU-seconds for the front end's own
runs and about 52 for the cal_residual transient. It runs beside the front end's deck, which
the model bench already waits for, so it adds no wall time. In the model
bench run at tt_0p700v_25c the cal-leak deck finished in 1.9 s of the front
end's 12.3 s.

The model bench at tt_0p700v_25c (``signoff sim signoff/agrrx.toml model
--corner tt_0p700v_25c``) wrote ``cal_leak 0.00392609`` and gave
``training_cycles`` 1292, ``done`` 1 and ``cpu_minutes`` 2.26 (1 minute 45
seconds of wall time). The bench holds the transmitter idle while cal is
high, so the leak moves no training figure.

Slicer-input wiring load
~~~~~~~~~~~~~~~~~~~~~~~~

The gain stage's output runs past the four slicers' input pairs. We place the
slicers in a row beside the gain stage. Each slicer holds 3,501 fins, which
at 27 nm by three gate pitches (162 nm, for the gate, its contacts and a
diffusion break) is 15.3 um2, or about 30 um2 with its routing. That gives a
pitch of about 5.5 um, and with the line capacitors and the shared DAC
reference placed beside the row the route is about four pitches, 22 um a
side. At the platform's signal-wire capacitance of 0.173 fF/um
(``$FLOW_HOME/platforms/asap7/setRC.tcl``, ``set_wire_rc -signal``) that is
3.8 fF a side, scaled by wirefactor. ``circuits/dfe.sp``, the level that
connects the four slicers, now carries it, so the lane, the dfe bench and the
model's clock run have it from there. Every other deck places the same value
beside its slicers, and a unit test checks that they agree.

.. list-table:: Wiring capacitance at each slicer input, per side, at wirefactor 1
   :header-rows: 1

   * - Deck
     - Before
     - After
   * - Lane (``circuits/rx_lane.sp`` through ``circuits/dfe.sp``)
     - 0.15 fF (gain stage's local net)
     - 0.15 + 3.8 fF
   * - Model block run, front end (``blocks.front_end_deck``)
     - 0.15 fF
     - 0.15 + 3.8 fF
   * - Model block run, cal leak (``blocks.cal_leak_deck``)
     - (new)
     - 0.15 + 3.8 fF
   * - Model block run, threshold search (``blocks.search_deck``)
     - none (50 ohm source)
     - 3.8 fF
   * - Model block run, clock path (``blocks.clock_deck``)
     - none (50 ohm source)
     - 3.8 fF
   * - ``benches/frontend.sp``
     - 0.15 + 4 fF
     - 0.15 + 3.8 fF
   * - ``benches/cal_residual.sp``
     - 0.15 + 4 fF
     - 0.15 + 3.8 fF
   * - ``benches/slicer.sp``
     - none (50 ohm source)
     - 3.8 fF
   * - ``benches/dfe.sp`` (through ``circuits/dfe.sp``)
     - none (50 ohm source)
     - 3.8 fF
   * - Mismatch bench, search decks
     - 0.15 fF
     - 0.15 + 3.8 fF
   * - Mismatch bench, levels deck (DC only, no slicers)
     - 0.15 fF
     - 0.15 fF

Before this change the lane and the model's front-end run carried only the
gain stage's 0.15 fF local net, while the frontend and cal_residual benches
added 4 fF that no placement backed. The benches without a gain stage carry
the route alone, since the 0.15 fF belongs to the gain stage's own output.

Design failures found
~~~~~~~~~~~~~~~~~~~~~

The cal residual could not fail
   Cause: the device model has no drain-to-source capacitance and the two
   legs are matched and driven antisymmetrically, so with cal high only
   subthreshold leakage reached the slicers, and the model's cal leak was set
   to zero from that result. Fix: an estimated 0.024 fF a finger across every
   cal gate, scaled by wirefactor, the residual measured per leg as well as
   differentially with its own row, and the model's cal leak measured at the
   corner. The residual is now 0.22 to 0.52 mV, a tenth of its limit.

A small-signal cal leak understates the model's
   Cause: the model scales the limited output, while the AC ratio compares
   the residual with the linear open signal. At ss_0p665v_m40c, where the
   gain stage limits hardest, the plain ratio is 2.3 times below the
   transient's. Fix: the AC ratio times the front end's compression at the
   main cursor, 6 to 19% above the transient's ratio at every corner.

The slicer-input wiring differed between the lane and its benches
   Cause: the frontend and cal_residual benches added 4 fF a side that the
   lane and the model's block runs did not have, and the slicer, dfe and
   mismatch benches had none. Fix: one value, 3.8 fF a side from the slicers'
   placement, in ``circuits/dfe.sp`` and in every deck that places the
   slicers itself.

Other benches with the new wiring load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt_0p700v_25c, one run each: the dfe bench gives 31.66 ps of loop margin
and 116.46 and 116.50 ps of hold, and the slicer bench a largest trim step of
2.854 mV and smallest trim and thr steps of 2.526 and 2.267 mV, each within
0.01 of the README's clean-clone run of fa911aa. The model bench's clock
insertion is 47.98 ps against 47.79 ps there.

The clean-clone run of 3dac0e3 ran every bench with the new wiring load.
The trim's least reach over the 64 slicers fell from 71.8 to 65.3 mV at
ff_0p735v_m40c, and ``trim_range`` from 3.96 to 3.64 sigma there and from
4.69 to 4.35 sigma at tt_0p700v_25c, so the row now misses at three corners.
A copy of that commit without the 3.8 fF in the mismatch bench's decks gave
71.8 mV and 3.96 sigma at ff_0p735v_m40c again (``signoff sim
signoff/agrrx.toml mismatch --corner ff_0p735v_m40c``), so the wiring load
alone moves it. The load is the lane's, so the lower figures stand. The
offset after trim stayed under 4.5 mV at every corner.

Three copies of that run's tt_0p700v_25c lane deck, run side by side with
ngspice alone, took 8.8 CPU-minutes each for the transient with the
drain-to-source capacitors and the wiring load, without the capacitors and
without the load, so neither costs the lane any time.

Energy and latency budget
-------------------------

``model/budget.py`` composes the lane's energy per bit and latency from the
block benches' own figures and prints them beside the lane's
``lane.energy_pj`` and ``lane.latency_ns`` from the same sign-off run, with
the difference in percent. No lane figure enters the sum, so the budget can
disagree with the lane it checks (design-review finding L23). It is a report
tool run after a sign-off run, like ``agrrx/wires2x.py``, and not a sign-off
bench: ``make budget`` reads ``build/signoff/agrrx``, and
``python3 model/budget.py --runs FOLDER...`` reads any ``signoff sim``
folders. Each run is found as ``spec/BENCH/CORNER`` (or
``CORNER_wirefactor_1.0``) below a folder, and its figures are read from
``command.log``, ``run.log`` and ``post.log``. A missing run, log or figure,
a figure printed twice or not a finite number, and runs made at different
supplies all stop the report with a message.

Method
~~~~~~

Energy is the sum of the block powers over 16 Gb/s. Each block is counted
once:

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - What it holds
   * - Bias, front end
     - ``frontend.front_current_ma`` times vdd
     - Bias block, the termination's common-mode divider, CTLE and gain
       stage at their operating point. The slicer loads sit on their own
       supply.
   * - Bias alone
     - ``dfe.bias_current_ua`` times vdd
     - The bias block on its own supply in the dfe bench. It only splits the
       front end's figure.
   * - Slicers and latches
     - ``dfe.pdfe_uw`` less ``dfe.dac_current_ua`` times vdd
     - Slicers, DAC reference, SR latches, muxes, D-latches, retiming and
       dummy latches over 19 clock periods of the dfe bench's PRBS segment,
       clocks from the bench, thr units taken out.
   * - Thr DAC
     - ``dac_current_ua`` over ``dac_units``, times the trained units
     - The thr units at the codes the model bench trains (``model.thr_eh``
       to ``thr_ol``).
   * - Clock path
     - ``clock.power_uw``
     - Drivers, wires and receiver on their own supply. The slicer and latch
       loads draw from another supply, so their inner power stays in the dfe
       bench's figure.
   * - Demux
     - ``demux.demux_current_ua`` times vdd, two streams
     - One stream's 1:8 demux with its internal clock buffers, clocks and
       register from the bench.

The dfe bench holds every slicer at thr +56 or -56, where training leaves
+1 and -1 at typical, and the thr units draw their code's current all the
time. The bench now prints the current of its 224 units (each unit's source
node over its resistor, summed over both sides of the four slicers), and the
budget puts back the trained codes' units at the same current per unit.

Latency follows the first bit of a word from its crossing at the pads to the
demux output. The pads' share is ``model.phase_ps`` (where the lane places
CLK after a symbol starts at the transmitter) less ``channel.flight_ns`` and
half the 20 ps transmitter edge. From the 8 GHz source edge the odd bit of a
pair is sampled at the clock insertion plus one UI
(``clock.insertion_ps``), and both bits leave the retiming latches
``max(dfe.retime_ps_even, dfe.retime_ps_odd)`` after the next CLK edge.
Each demux level takes a bit at the first edge of either sense that leaves
the stage's setup (``demux.setup_ps``), and both its outputs change
``demux.clk_to_q_ps_lN`` after the following rising edge. The demux clocks
sit at ``DEMUX_DELAY`` of ``agrrx/lane.py``. Every pair position in the 1 ns
cycle is tried, the word ends with the pair that reaches its ck1 edge
soonest, and its first bit arrived 15 UI before that pair's odd bit.

Bench additions:

- ``benches/dfe.sp``: ``retime_ps_even`` and ``retime_ps_odd`` (CLK mid-rise
  at the pin to the retimed streams' crossings, worst after 600 ps),
  ``bias_current_ua``, ``dac_units`` and ``dac_current_ua``.
- ``benches/clock.sp``: ``source_power_uw``, what the bench's 8 GHz source
  delivers through its 50 ohm into the drivers' inputs.

Figures at typical
~~~~~~~~~~~~~~~~~~

Schematic, tt_0p700v_25c, wirefactor 1. One ``signoff sim`` run of each of
the frontend, dfe, clock, demux, model, channel and lane benches on c2bb9a4
with the changes above (the lane with ``--at wirefactor=1.0``: 0 errors,
191.6 mV inner eye, 10.1 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
   * - Bias block
     - 111.4
   * - Termination divider, CTLE and gain stage
     - 1170.6
   * - Slicers, DAC reference and latches
     - 472.8
   * - Thr DAC at +1 and -1 (4 units of 3.56 uA)
     - 10.0
   * - Clock path
     - 242.0
   * - Demux, two streams
     - 63.9

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Lane
     - Difference
   * - Energy per bit
     - 0.1294 pJ
     - 0.1237 pJ
     - +4.7%
   * - Latency, worst bit
     - 1.288 ns
     - 1.304 ns
     - -1.3%

The budget leaves 0.47 pJ/bit under the 0.6 pJ/bit limit. Its latency
inputs were: pads to sampling instant -8.2 ps, clock insertion 47.8 ps,
retiming 20.7 ps, demux setup 10.0 ps, clock to output 24.5, 24.5 and
23.9 ps.

Notes from the budget
~~~~~~~~~~~~~~~~~~~~~

The dfe bench's power holds the thr DAC at codes +-56
   A budget that took ``pdfe_uw`` as the slicers' power read 0.164 pJ/bit,
   32% over the lane. The four slicers' 224 units draw 798 uA at
   tt_0p700v_25c (559 uW), while the lane's slicers sit at +1 and -1. An
   operating point at code 0 gave 783 uA as well, but failed at
   ss_0p665v_m40c, so the bench now sums the unit resistors' currents over
   the transient instead. The current per unit at 56 units (3.56 uA) is
   about half the 7.1 uA a unit carries at the low codes (design notes, thr
   DAC current), so the 4 trained
   units may draw about 10 uW more than the budget counts (0.0006 pJ/bit).
   The bench reads the unit resistors as slicer.sp's 13.93 kohm over 2^bit,
   so a change to those resistors must be followed in the bench.

Retiming delay
   The old budget typed 7.8 ps for CLK to the retimed streams. The dfe bench
   measures 20.7 ps from CLK's mid-rise at the pin at tt_0p700v_25c (24.9 ps
   at ss_0p665v_m40c). The lane's own level-1 figures, with the clock
   bench's insertion, put the retimed changes 10.3 to 17.8 ps after CLK, so
   the bench's figure is 3 to 10 ps longer. We have not traced why. Its
   clocks are 15 ps ramps through 50 ohm, where the lane's come from the
   clock receiver. The first demux level samples at least 80 ps after the
   change either way, so the latency does not move.

The channel's flight is not the lane's arrival
   The channel bench's flight is the 50% point of a full step (2040.2 ps),
   and the lane takes each bit's arrival at the pads' crossing of edges
   after three equal bits (2024.8 ps in the lane run). The budget's latency
   is therefore 16 ps short of the lane's. With the lane's flight it would
   be 1.3034 ns against 1.3043 ns. We keep the channel bench's figure
   because the budget takes no lane result, and state the difference here.

The energy gap was not traced
   The budget reads 4.7% above the lane. The front end's figure is an
   operating point and the dfe bench's inputs are a 48-bit segment at inner
   eye amplitude, while the lane runs PRBS7 through the channel at boost 7.
   We have not run the blocks at the lane's signal to split the 92 uW.

Clock divider estimate
~~~~~~~~~~~~~~~~~~~~~~

The bench supplies the 8 GHz source, the demux clocks (4, 2 and 1 GHz) and
the word clock, and the energy per bit counts none of them. We estimated a
divider chain from a short ngspice run, ``benches/clock_divider.sp``
(``make clock-divider``), a plain deck at typical models, 0.7 V and 25 C,
schematic. Each of four dividers is a ``demux_stage`` whose input is its own
inverted q0, so q0 toggles after every rising edge: 8 to 4, 4 to 2, 2 to
1 GHz and 1 GHz to 500 MHz. Two inverters buffer each divided clock into its
loads: level 1 of both streams on ck4, level 2 on ck2 and level 3 on ck1
(real ``demux_stage`` instances on their own supply, 2, 4 and 8 of them),
the next divider, and 20 um of clock wire a net at the platform's
0.1445 fF/um. The word clock's tree in the logic is not counted. Over two
word-clock periods (4 to 8 ns) every net divided by two.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (uW)
   * - Four dividers and their loop inverters
     - 50.1
   * - Buffers, routes and demux clock pins
     - 19.1
   * - 8 GHz into the first divider's pin
     - 0.3
   * - All
     - 69.5

This is 0.0043 pJ/bit, 0.7% of the 0.6 pJ/bit limit, an estimate (1.5
CPU-minutes). It errs high in one way, because a ``demux_stage`` also
toggles its second output and is larger than a toggle flip-flop. It errs low
in another: the schematic's gates carry no layout capacitance beyond 0.15 fF
a net, as in every other figure here, and the 8 GHz pin's six fins present
about 0.07 fF in this run (its 0.27 uW over V^2 f) where the kit's Liberty gives 0.64 fF for the six
fins of INVx1. Nine times the whole figure would still be 0.039 pJ/bit, 6.5%
of the limit. The clock bench's source delivers a further 5.6 uW into the
drivers' inputs (0.0003 pJ/bit).

The eye at the sampling instant, in steady state, on two channels
-----------------------------------------------------------------

The lane has no CDR. The bench places the rising edge of CLK at the slicer
pins at the phase the model chooses at the corner, so the eye that matters is
the one the slicers see at that instant, with the channel already carrying
the pattern's history. The lane bench now measures exactly that, and runs a
second time on a lossier channel where the gain stage's limit no longer hides
the model's linear part.

Figures below are schematic (transistor-level ngspice, ASAP7 models) unless
they are called model figures, which come from the real-number models in
Verilator with parameters from the same run's block runs.

Eye at the sampling instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane deck records CLK and CLKB at the slicer pins (``xrx.clk`` and
``xrx.clkb``). Each compared bit is sampled at the rising crossing of its own
phase's clock at VDD/2, CLK for even bits and CLKB for odd ones, the crossing
nearest the bit's start plus the model's phase. A bit with no crossing
within one UI fails the run. The model samples each bit at its own phase in
the same way: even bits at its phase and odd bits at that phase moved by the
measured duty, as the model's DFE does when it decides.

* ``inner_eye_mv`` is the inner eye height at the sampling instant, against
  the trained thresholds.
* ``inner_eye_ui`` is the width of the opening about the sampling instant,
  found by moving every bit's sample by the same offset from its own clock
  edge (1 ps steps, one UI either side) and keeping the span over which the
  height stays positive. It is zero when the eye is closed at the instant.
* ``best_eye_mv``, ``best_eye_ui`` and ``best_phase_ps`` are the eye of a
  scan of phases from the transmitter's bit starts, as before.
* ``eye_centre_ps`` is the middle of that scan's opening at half its
  largest height, and ``phase_error_ui`` its distance from the model's
  phase, in UI (row ``model_phase``, at most 0.1 UI).
* ``sampling_offset_even_ps`` and ``sampling_offset_odd_ps`` are where CLK
  and CLKB actually rose, less the model's phase (median over the bits).

We keep the locked rows ``inner_eye_height`` and ``inner_eye_width`` on the
eye at the sampling instant. A SerDes designer reads inner eye height as the
vertical opening where the slicer decides and the width as the horizontal
opening at the thresholds, and with no CDR the slicer decides at the instant
the bench's clock reaches it, not at the best phase of a scan. The best-phase
eye would hide a wrong phase from the model or a clock path slower than its
model, which is what design-review finding L16 found. ``model_eye_agreement`` compares the model at
its own phase with the transistors at the sampling instant, on the same bits.

Kickback at the sampling instant
   The slicer input dips at every clock edge: at tt_0p700v_25c on the board
   channel the mean (1,1) level falls from 104.3 mV 2 ps before the CLK
   crossing to 100.7 mV at it and 94.4 mV 2 ps after, and recovers by 5 ps.
   This is the four StrongARMs' kickback into the gain stage's output. The
   eye at the instant is therefore 191.8 mV against 199.7 mV 2 ps earlier,
   and a scan of the recorded slicer input finds its best phase just ahead of
   the dip. The same dip, about 10 mV in the (1,1) level 2 ps after the edge,
   shows at ss_0p665v_125c and on the long channel. Because the
   kickback moves with the clock, a scan of one record can be pushed off the
   edge by a few picoseconds: the tallest phase of the scan lies 2.7 ps
   (0.043 UI) before the model's on the board channel at tt. The model has
   no kickback.

Phase figures at tt_0p700v_25c
   From ``signoff sim signoff/agrrx.toml lane --corner tt_0p700v_25c --at
   wirefactor=1.0`` (board channel) and ``signoff sim signoff/agrrx.toml
   lane_long`` (long channel), schematic:

   ===========================  ===============  ===============
   Figure                       Board channel    Long channel
   ===========================  ===============  ===============
   model's phase                2041.99 ps       2087.89 ps
   CLK, CLKB against it         +0.13, +0.13 ps  +0.13, +0.13 ps
   transistors' best phase      2039.28 ps       2094.32 ps
   transistors' eye centre      2041.9 ps        2092.4 ps
   ``phase_error_ui``           0.001            0.073
   eye at the instant           191.8 mV         84.9 mV
   eye at the best phase        199.9 mV         94.2 mV
   ===========================  ===============  ===============

   The clock path's model places CLK within 0.13 ps of where the model
   expects it on both channels. At ss_0p665v_125c on the board channel
   (``signoff sim signoff/agrrx.toml lane --corner ss_0p665v_125c --at
   wirefactor=1.0``) the model's phase is 2045.9 ps, CLK and CLKB rise 0.14
   ps after it, the transistors' best phase is 2043.6 ps and their eye
   centre 2047.0 ps (``phase_error_ui`` 0.017), and the eye is 211.4 mV and
   0.912 UI at the instant against 215.8 mV at the best phase; the model
   gives 213.7 mV at its phase (``model_eye_agreement`` 1.07%, 5.74% in the
   clean-clone run of fa911aa). At ff_0p735v_m40c (``signoff sim
   signoff/agrrx.toml lane --corner ff_0p735v_m40c --at wirefactor=1.0``)
   the model's phase is 2039.06 ps, CLK and CLKB rise 0.16 ps after it, the
   transistors' best phase is 2045.62 ps and their eye centre 2039.6 ps
   (``phase_error_ui`` 0.009), and the eye is 152.5 mV and 0.880 UI at the
   instant against 167.3 mV at the best phase; the model gives 155.8 mV at
   its phase (``model_eye_agreement`` 2.19%, 10.53% in the clean-clone run
   of fa911aa).

Steady-state eye
~~~~~~~~~~~~~~~~

The transmitter used to hold its first bit from the start of the run until
1 ns, and the eye was taken from the eighth bit sent, so behind the first
compared bits lay 8 bits of pattern, 16 UI of the first bit's level and the
channel's start from zero, all inside the channel's memory. Now the
transmitter starts at t = 0 and sends the PRBS7 bits that precede the
compared ones in the pattern, and the first compared bit is the 25th sent
(index 24). That bit reaches the pads
3.51 ns into the run, after the 3 ns settle, exactly when the old first
compared bit did, so the transient is as long as before (21.5 ns, 280 bits
sent, 256 compared). Before t = 0 the channel holds no differential signal
(the run starts from zero with ``uic``), and the model's lane eye now takes
the line as idle before the first bit sent instead of holding that bit, so
it sees exactly the bits and history the transistor lane sees. Errors are
still counted over every compared bit.

History length
   We chose the history from the model at tt_0p700v_25c (parameters from the
   block runs of ``signoff sim signoff/agrrx.toml model``, and the same block
   runs with the long channel). For each history length H, bits H to H+255
   of PRBS7 sent from time zero after an idle line were judged at the model's
   sampling phase with the trained thresholds, against the periodic PRBS7
   eye over two periods (both phases meet every bit), model figures:

   ==============  =====================  =====================
   History (bits)  Board channel (mV)     Long channel (mV)
   ==============  =====================  =====================
   0               191.02 (-0.89%)        83.12 (-12.9%)
   8               191.02 (-0.89%)        83.12 (-12.9%)
   16              191.07 (-0.87%)        83.12 (-12.9%)
   20              not run                95.46 (0.0%)
   24              192.74 (0.0%)          95.46 (0.0%)
   32, 48, 64      192.74                 95.46
   127             192.74                 95.46
   steady state    192.74                 95.46
   ==============  =====================  =====================

   On the long channel 4 and 12 bits also gave 83.12 mV. From 24 bits on,
   the eye over the 256 compared bits equals the steady state on both
   channels, so 24 bits cost no transient time and meet the 1% bound.
   The bound is met on the eye, not on every bit. The eye is set by a
   few worst patterns, and the compared bits from the 104th sent on (176 of
   them) have more history than the response's 104 UI of tail, so they are
   in steady state and hold every pattern position. A single bit's input
   moves by at most the sum of the response's magnitudes beyond its history,
   which at the model's phase is 14.7 mV (7.6% of the eye) after 24 bits on
   the board channel and 19.5 mV (20%) on the long one, and falls under 1% of
   the eye only after about 70 and 90 bits. Each lane run therefore prints
   ``model_history_pct``, the model's eye on the lane's bits less its
   steady-state eye, so a corner where 24 bits fall short shows up in its own
   run. It read 0 in all four lane runs below.

Cost of the idle level
   Model figures at tt_0p700v_25c, eye at the sampling phase:

   * The old sequence (first bit held for 16 UI after an idle line, compared
     from the old eighth bit): 185.7 mV against 192.7 mV on the board
     channel (-3.6%) and 61.4 mV against 95.5 mV on the long one (-36%).
   * An idle line straight before the first compared bit (no history):
     -0.9% on the board channel and -12.9% on the long one.

   The held level costs more than the idle line because it is a whole
   symbol's worth of DC in every tap of the tail.

Before and after at tt_0p700v_25c, board channel
   Before (clean-clone run of fa911aa, the same figures in that of 880f469):
   inner eye 191.6 mV and 0.816 UI at the best phase over the old bits,
   ``model_eye_agreement`` 5.84%. After (``signoff sim signoff/agrrx.toml
   lane --corner tt_0p700v_25c --at wirefactor=1.0``): 191.8 mV and
   0.896 UI at the sampling instant, 199.9 mV and 0.896 UI at the best phase,
   model 192.74 mV at its phase on the lane's bits and 192.74 mV in steady
   state, ``model_eye_agreement`` 0.47%. On the board channel the limit
   dominates, so the history moved the eye little; it widened by 0.08 UI.

Long channel
~~~~~~~~~~~~

``benches/parts/long_channel.sp`` is the board channel lengthened from 16 to
24 of its own sections (300 to 450 mm of loss) ahead of the same lossless
lines, which keep the 1.9 ns flight so the lane's timing is unchanged. The
lane bench runs on it as bench ``lane_long`` (``python3 -m agrrx.lane
--channel long``): the model bench's block runs on that channel, training of
``rx_logic`` on the model, and the transistor lane on the trained codes. Its
rows are limited to tt_0p700v_25c and have no ``at`` variant, so ``signoff
sim signoff/agrrx.toml lane_long`` with no corner given ran it once, at
tt_0p700v_25c and wirefactor 1. The lane bench also measures the loss of its
own channel from an AC run of the channel alone (``channel_loss_db``): 14.26
dB on the board channel, as the channel bench gives, and 21.39 dB on the
long one.

Out of compression
   Model figures at tt_0p700v_25c, boost 7, periodic PRBS7 eye at the
   model's phase with the trained thresholds:

   ==================================  ===============  ===============
   Figure                              Board channel    Long channel
   ==================================  ===============  ===============
   main cursor against the limit A     174.4 / 110.6    107.2 / 110.6
   eye                                 192.7 mV         95.5 mV
   eye without the limit               288.3 mV         97.3 mV
   eye with the response times 1.3     +7.8%            +18.3%
   ==================================  ===============  ===============

   On the board channel the limit takes a third of the linear eye and a 30%
   error in the linear response moves the eye by 7.8%. On the long channel
   the limit takes 1.9% of the eye and the same error moves it by 18.3%, so
   the 20% agreement row now tests the channel and front-end response.

Figures of the long channel at tt_0p700v_25c
   From ``signoff sim signoff/agrrx.toml lane_long``, schematic: 0 errors in
   256 bits, boost 7, thr codes +-11 (16.33 and -16.11 mV), inner eye
   84.9 mV and 0.704 UI at the sampling instant, 52.7 mV and 0.576 UI with
   the DFE off, 94.2 mV and 0.720 UI at the best phase. The model gives
   95.46 mV and 0.719 UI at its phase on the lane's bits (95.46 mV in steady
   state, 63.24 mV with the DFE off), so ``model_error_pct`` is 12.5%. At
   design-review finding L25 a lane on a 21.4 dB ladder with one PRBS7 period ahead gave 93.4 mV
   and 0.72 UI at the best phase (64.7 mV with the DFE off) against 95.4 mV
   in the model; the best-phase figures here agree with it.

Design failures found
~~~~~~~~~~~~~~~~~~~~~

The model's phase is early on the long channel
   The tallest phase of the transistors' scan lies 6.4 ps (0.103 UI) after
   the model's phase on the long channel at tt_0p700v_25c, and their eye
   centre 4.5 ps (0.073 UI) after it. The transistors' eye rises by about 3 mV a picosecond through the
   sampling instant there, so most of the 9.3 mV between their eye at the
   instant and at the best phase, and of the 12.5% model error, comes from
   the phase; the transistors' eye at their best phase is 1.3% under the
   model's. Two parts make the
   6.4 ps. The model picks its phase before training, as the best phase of the eye
   against thresholds at the class-level midpoints of each phase, while the
   model's own eye at the trained thresholds peaks 3.5 ps later on the long
   channel (97.9 against 95.5 mV at the phase; on the board channel the two
   coincide within 1 ps). The other 2.9 ps lie between the model and the
   transistors, and part of it is the kickback bias of the scan described
   above. A fix is to place CLK at the best phase of the model's eye at the
   trained thresholds once training ends (the model bench already computes
   that eye), and to train once more if the levels move. It changes the
   lane's phase at every corner, so it was not made here.

Kickback splits the eye at the clock edge
   With ``phase_error_ui`` first taken from the tallest phase of the scan,
   the row ``model_phase`` (at most 0.1 UI) read 0.105 UI at
   ff_0p735v_m40c. There the transistors'
   eye about the sampling instant has two lobes: 162.4 mV 2 ps before the
   CLK crossing, 142.3 mV 1 ps after it, and 167.5 mV 6 ps after it. The
   (1,1) level falls from 86.3 to 77.1 mV 2 ps after the edge and rises to
   91.7 mV at 6 ps, so the dip is the slicers' kickback and the scan's best
   phase jumps to the far side of it. The model's own eye at the trained
   thresholds peaks 1 to 3 ps after its phase at ff (155.9 against 155.8 mV
   at the phase), so the model's phase sits about where the eye would peak
   without the dip. The dip takes about 10 mV from the (1,1) level 2 ps
   after every clock edge at all three corners and on both channels, and 13
   to 23 mV from the board channel's eye, just while the StrongARMs decide.
   It is the kickback of the four slicers' input pairs into the gain stage's
   resistive output. Three 5 ns runs at tt_0p700v_25c (the lane's block
   netlists, boost 7, a static input that gives 107.8 mV at the slicer
   input, the DFE clocked by bench sources at 8 GHz; scratch decks, not
   project benches) gave: clocks running, the slicer input swings from 95.4
   to 113.4 mV at every edge; clocks held low, it stays at 107.83 mV; DFE
   on its own bias block, the same 95.4 to 113.4 mV. So the coupling is
   through the slicer inputs, not the shared bias. A fix in the slicer or its
   driver (for example
   neutralising capacitors across the input pair sized to its gate-drain
   capacitance, or a buffer between the gain stage and the slicers) would
   remove both the loss at the instant and the phase row's jump; neither
   was tried, and the slicer is unchanged. The tallest phase of a scan
   whose record holds the notch at the clock is no measure of where the eye
   is best, so ``phase_error_ui`` now takes the middle of the opening at half
   the largest height (``measure.eye_centre``, with the tallest phase still
   printed). Over the same four records the eye centre lies 0.001, 0.017,
   0.009 and 0.073 UI from the model's phase (tt, ss_0p665v_125c and
   ff_0p735v_m40c on the board channel, and the long channel), and the
   middle of the opening at 80% of the height gives the same figures within
   0.002 UI. The limit is unchanged.

Verilator takes a negative remainder as unsigned inside an index
   The periodic steady-state eye starts one bit before the pattern, and the
   bit index ``pattern[((n % count) + count) % count]`` with n = -1 picked
   element 15 instead of 126 (2^32 - 1 modulo 127), while the same
   expression printed 126. The steady-state eye on the long channel read
   48.0 mV against 95.5 mV. The position is now computed into its own
   signed variable first; a small Verilator case showed the same pick, and
   the model eye tests compare the steady-state eye with a numpy evaluation
   of the model's equations.

ngspice's first time point follows zero
   The first lane run with the transmitter at t = 0 failed after its
   transient: the flight search sampled the pads from t = 0, and ngspice's
   record starts at 1.95e-14 s. The search now starts at the first whole bit
   inside the record, and a test judges a record whose first point follows
   zero.

The model's lane eye held the first bit before the pattern
   The model's eye on the lane's bits assumed the line held the first bit
   before the first bit sent, while the transistor lane's channel holds no
   differential signal before its transmitter starts. The model now takes
   the line as idle before the pattern, which is exact for a transmitter
   that starts at t = 0.

Not changed
   Both eyes are still judged against thresholds read from the model's
   slicer tables (the same transistor search), so an error in those tables
   cancels between the model and the transistors (design-review finding
   L16). Measuring the
   transistor slicers' thresholds at the trained codes would need a search
   at those codes in the lane bench.

Runs and cost
~~~~~~~~~~~~~

=====================================================  =========  ===============  ===========
Run                                                    Wall       ``cpu_minutes``  Transient
=====================================================  =========  ===============  ===========
lane, tt_0p700v_25c, wirefactor 1, board channel       8.3 min    8.67             6.79
lane_long, tt_0p700v_25c                               8.1 min    8.45             6.54
lane, ss_0p665v_125c, wirefactor 1, board channel      10.7 min   11.14            9.08
lane, ff_0p735v_m40c, wirefactor 1, board channel      8.9 min    9.41             6.88
=====================================================  =========  ===============  ===========

The last column is the transient's share of ``cpu_minutes``. A lane run
stays near its budget of about 10 CPU-minutes: 8.5 to 8.7 at
tt_0p700v_25c, 9.41 at ff_0p735v_m40c and 11.14 at ss_0p665v_125c, where
the clean-clone run of fa911aa gave
10.0 to 11.1 over its eight lane runs. The transient is as long
as before (21.5 ns), the model's eye run took 3.7 CPU-seconds, and the
channel's AC run was not timed on its own. ``lane_long`` adds one such
run to CI, about 8.5 CPU-minutes against the 20 left under 240 in the
clean-clone run of fa911aa.

These runs were made before the slicer-input wiring load of 3.8 fF a side
(section Cal gates, cal leak and slicer-input wiring) reached the lane; the
clean-clone run in the README has both.

The lane's time step
   The flow bench added about 45 CPU-minutes to CI, so we tried the lane's
   maximum step at 24 steps a UI (2.60 ps) instead of 32 (1.95 ps), still a
   whole number a UI. Two runs of ``signoff sim signoff/agrrx.toml lane --corner
   tt_0p700v_25c --at wirefactor=1.0`` on commit 5b43a2d, one with each
   step, side by side on an otherwise lightly loaded machine, gave:

   ==========================  ============  ============
   Figure                      UI/32         UI/24
   ==========================  ============  ============
   errors in 256 bits          0             0
   inner_eye_mv                192.90        191.79
   inner_eye_ui                0.896         0.896
   inner_eye_dfe_off_mv        192.59        191.75
   best_eye_mv                 199.30        199.04
   eye_centre_ps               2042.85       2042.92
   latency_ns                  1.3045        1.3047
   energy_pj                   0.12367       0.12372
   level1_margin_ps            30.60         30.71
   model_error_pct             0.36          0.22
   cpu_minutes_transient       6.79          5.47
   cpu_minutes                 8.54          7.22
   ==========================  ============  ============

   The eye moves by 0.6% and every timing figure by under 0.2 ps, against
   1.7% for 3 ps, which did not keep a whole number of steps a UI. The codes
   and the model's figures are the same, because the model's block runs keep
   their own steps.

   The clean-clone ``bash .ci/run`` of commit 28ff6cb then failed at
   ff_0p735v_m40c: the lane's transient stopped at 3.17 ns, inside the
   settle after the supply ramp, with "Timestep too small" at node padn,
   so prbs7_errors, prbs7_bits, model_eye_agreement, demux_capture_margin
   and model_phase had no value there. The same lane at 32 steps a UI has
   run at that corner in every clean-clone run before, so the lane is back
   at 32 steps a UI. The other seven lane runs of that CI run, the same
   corner's doubled-wire run among them, finished at 24 steps a UI.

Clean-clone runs before the flow bench
   These runs of ``bash .ci/run`` on a clean clone with an empty HOME came
   before the flow bench and the logic's second repairs. The run of 719d298
   took 38.0 minutes (2,281 s) on 8 otherwise idle cores and its benches and
   faults 266.1 CPU-minutes (``make cputime``):

   ======================================  ====  ==========================
   Bench or fault                          Runs  CPU-minutes
   ======================================  ====  ==========================
   lane                                    8     95.5 (11.2 to 12.7 a run)
   lane_long                               1     12.8
   mismatch                                4     62.0 (14.5 to 17.0 a run)
   demux                                   8     18.7
   clock                                   8     12.0
   dfe                                     8     11.9
   model                                   4     10.2
   slicer                                  4     7.5
   cal_residual                            4     5.9
   logic                                   1     3.0
   frontend                                4     0.5
   channel                                 1     0.1
   fault gain_load (model bench)           4     12.9
   fault trim_sign (slicer bench)          4     9.2
   fault training_timeout (logic bench)    1     3.8
   all                                     64    266.1
   ======================================  ====  ==========================

   A run of d3ef049, which changed only documents since, took 39.5 minutes
   (2,369 s) and 275.9 CPU-minutes with the same figure in every row. The
   run before 719d298, of 3dac0e3, gave the same figures but took 46.3
   minutes (2,779 s) and 265.8 CPU-minutes, because the long-channel lane's
   rows stood last in the configuration and its lane started only after
   every other bench had ended; with those rows first it started 20 minutes
   into the run, beside the doubled-wire lanes. Earlier runs took 27.1
   minutes (880f469, 200.2 CPU-minutes, before the long channel, the
   sampling-instant eye and the logic's first repairs), 29.9 minutes
   (fa911aa), 55 minutes (bc7d1f0, before the lane and its block runs were
   cut), 34.7 minutes (1d9ca99) and 39 minutes (30e1927).

Layout flow of the logic
------------------------

Detailed routing's cost
~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone run of 28ff6cb the flow bench took 58.5 CPU-minutes, 45.6
of them in detailed routing, and its layout fault another 26.2; it started
14 minutes into the run, after the first lanes and mismatch runs, and ended
last. The trials below ran ``python3 flow/flow.py`` on copies of the flow's
files at the RTL of 07fb6d9 (the RTL has not changed since 28ff6cb), two
trials side by side on four threads each (A and B, then C and D), E alone
on eight. Each changes one thing from the row it names; CPU figures are
``cpu_minutes`` of the bench and the detailed router's own total
(DRT-0267), which moves by about a tenth with the number of threads and
what else runs.

=====  ===========================================  =======  ==========  ==========  =========  ==========
Trial  Change                                       Cells    First-pass  Routing     Flow       Setup,
                                                    (synth)  violations  CPU-min     CPU-min    slow (ns)
=====  ===========================================  =======  ==========  ==========  =========  ==========
CI     configuration of 28ff6cb (8 threads,         10,858   2,438       45.6        58.5       +0.454
       beside other benches)
A      40% to 30% utilisation, density 0.55 to 0.40 10,858   2,397       n/r         57.1       +0.501
B      global-routing adjustment 0.6 on M2 and 0.5  10,858   2,090       40.2        53.1       +0.462
       on M3, 0.35 on the others
C      B, and the M5 and M6 straps at 21.6 um       10,858   1,925       38.3        49.7       +0.475
       instead of 5.4
D      B, and ABC area mapping                      10,742   1,719       36.8        47.8       +0.437
E      D, and global placement neither timing- nor  10,742   1,866       39.0        49.2       +0.498
       routability-driven (8 threads, alone)
=====  ===========================================  =======  ==========  ==========  =========  ==========

n/r: not recorded before the trial's folder was removed. Every trial routed
with no violation, and hold slack stayed at +0.043 to +0.049 ns at the slow
corner and +0.021 to +0.023 ns at the fast one.

Most first-pass violations are end-of-line keep-outs and rechecks on M2,
where the cells' M1 pins are reached; a lower utilisation (A) does not
change them, so the first pass is limited by pin access rather than
congestion. Two passes of about 15 to 19 CPU-minutes each make most of
the cost whatever the settings: the first routes every net, the second
repairs most of its violations. The flow keeps E's settings (B's layer
adjustment, D's area mapping, E's placement), about a sixth less CPU than
before. C's straps at four times the pitch saved a little more routing but
leave each M1 rail 21.6 um between its vias to the grid, and the IR drop was
not checked for them, so the grid stays at 5.4 um. With E's settings the
flow's own IR report (slow corner, vectorless, its default switching
activity, 3.7 mW) gives a worst drop of 9.3 mV on VDD and 8.2 mV on VSS,
1.5% and 1.3% of 0.63 V; the clean-clone run of 28ff6cb gave 15.3 mV on
VDD.

The design is about 10,700 cells after synthesis: 980 of its flip-flops
have an asynchronous reset, which the kit maps to DFFASRHQNx1, a flip-flop
with an inverted output and both a set and a reset pin, one of them tied
off (983 tie cells in the routed layout of 28ff6cb); the margin table's 528
flip-flops have no reset. A synchronous reset would remove most of the tie
cells, but changes the reset behaviour that logic_reset_unknown checks, and
was not tried.

Clean-clone runs with the flow bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``bash .ci/run`` of 28ff6cb (lane at 24 steps a UI) took
48.0 minutes and failed at ff_0p735v_m40c (section The lane's time step).
The run of 07fb6d9, with the flow's settings of trial E, took 52.6 minutes
(3,154 s) and 375.0 CPU-minutes, ended SIGNOFF OPEN and caught all four
faults:

======================================  ====  ==========================
Bench or fault                          Runs  CPU-minutes
======================================  ====  ==========================
lane                                    8     96.0 (11.0 to 12.7 a run)
lane_long                               1     12.5
mismatch                                4     68.8 (16.2 to 18.6 a run)
flow                                    1     62.5
demux                                   8     18.3
dfe                                     8     15.7
clock                                   8     13.2
model                                   4     9.6
slicer                                  4     8.5
cal_residual                            4     6.4
logic                                   1     4.5
frontend                                4     0.5
channel                                 1     0.2
fault route_first_pass (flow bench)     1     36.0
fault gain_load (model bench)           4     10.0
fault trim_sign (slicer bench)          4     7.9
fault training_timeout (logic bench)    1     4.3
all                                     66    375.0
======================================  ====  ==========================

signoff starts runs in the order of the specification's rows, eight at a
time. The four lanes and four mismatch runs ran first, 13 to 17 minutes
each beside one another; the flow, whose rows stand after theirs and after
the clock, model and logic rows, started 17.7 minutes in and ended at
40.2, with every other bench ending between 39.6 and 40.7, so the benches
kept the eight cores busy for 40 minutes. The faults then started together:
three ended within 4.7 minutes, and the layout fault, which reruns the flow
to its first routing pass, ran 11.9 minutes. The flow bench took 62.5
CPU-minutes there against 49.2 alone (trial E), and its two global
placement steps 491 CPU-seconds against 80, and 517 in the fault's run:
OpenMP's idle threads spun beside the simulations. A run of eight
global-placement threads beside eight busy processes took 114 s and 412
CPU-seconds with the default wait policy and 41 s and 36 CPU-seconds with
``OMP_WAIT_POLICY=PASSIVE``, which the flow bench now sets.

The run of 0873964, which adds only that setting to the flow (and
documents), took 46.5 minutes (2,788 s) and 335.3 CPU-minutes with the same
figure in every row as 07fb6d9 and all four faults caught: the flow bench
took 50.1 CPU-minutes and 20.0 minutes of wall time (from 16.6 to 36.6
minutes into the run), the benches ended at 37.2 minutes, and the layout
fault 26.8 CPU-minutes and 9.3 minutes, against 4.4 for the other three
faults. The README gives its CPU table. A run of 4190f5e, which changed
only comments and documents since, took 45.4 minutes (2,724 s) and 327.0
CPU-minutes with the same figure in every row and all four faults caught,
and one of 637506d, which changed only documents, 49.7 minutes (2,980 s)
and 354.2 CPU-minutes with the same figures.

The run's length, against 45 minutes on eight cores
   Three recorded attempts: the lane at 24 steps a UI (28ff6cb, 48.0
   minutes, failed at ff_0p735v_m40c, section The lane's time step); the
   flow's settings of trial E (07fb6d9, 52.6 minutes, the flow 16% cheaper
   alone but spinning beside the simulations); sleeping OpenMP threads
   (0873964, 46.5 minutes). The benches are bound by CPU: 288 CPU-minutes
   of bench runs on eight cores end after 37 minutes, so the run can't end
   before about 37 + 9 minutes while the layout fault reruns the flow
   after the other faults. Under 45 minutes with a margin for a slower
   machine needs about 60 CPU-minutes fewer: the lane and mismatch runs at
   their budgets (about 25 fewer), and a smaller logic or a cheaper
   detailed routing (a synchronous reset for the 980 flip-flops that now
   take a tie cell each, not tried). The row stood in ``signoff/pending``
   as ``ci_time`` until the runs below.

The clean-clone run of 61af9ad (the present slicer DACs, a 28 ns settling
deck) took 30.5 minutes (1,831 s) and ended SIGNOFF FAIL: the mismatch bench
at ff_0p735v_m40c stopped on a search whose bounds crossed by 0.18 mV. The
run of 99a943c, with the 19 ns settling deck and searches that take such a
crossing as a threshold, took 27.0 minutes (1,621 s) and 193.8 CPU-minutes,
ended SIGNOFF OPEN and caught all five faults. The flow bench took 24.3
CPU-minutes there against 50.1 in the run of 0873964 with the same settings,
so that machine ran about twice as fast a core, and the lane and mismatch
runs stayed within their budgets (6.7 to 8.4 and 10.3 to 10.9 CPU-minutes).
The rows ``ci_time``, ``lane_bench_cost`` and ``mismatch_bench_cost`` left
``signoff/pending`` on that run; on a machine at half its speed a core the
run would cost about twice the CPU time.

The run of 24bf170, which changed only documents, ran on such a machine. It took 59.4
minutes (3,563 s) and 424.6 CPU-minutes, 2.2 times the CPU of 99a943c, with
the same figure in every row and all five faults caught. A lane run cost
13.7 CPU-minutes on average, the long-channel lane 13.8, a mismatch corner
22.7, the flow 57.5, a model run 4.4, a settling run 2.0 and the logic bench
5.7, each over its budget, so ``ci_time`` stands in ``signoff/pending``
again. On eight such cores 424.6 CPU-minutes can't end in under 53
minutes, and 45 minutes hold at most 360 CPU-minutes with every core busy
throughout, so such a machine needs the run at least a sixth cheaper.
