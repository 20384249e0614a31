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
