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

Lane bench
----------

Gear integration with the board channel
   With ``method=gear`` the lane's transient operating point failed at the
   channel's nodes. The default trapezoidal method converges, so the lane
   decks keep it.

Threshold ramp cost
   A ramp of 400 clock cycles on thirteen slicers took more than 15 minutes
   on a loaded machine. The lane now measures a few thr codes about the
   planned codes for +h1 and -h1, on a ramp of 1 mV a cycle that spans h1
   and 25 mV more.
