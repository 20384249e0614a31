agrrx datasheet
===============

agrrx receives one NRZ lane at 16 Gb/s and delivers sixteen bits at 1 GHz to
the gearbox register. The slice runs from one 0.7 V supply. Its 8 GHz
half-rate clock arrives differentially at the clock driver, and the three
demux clocks arrive at their own fixed delays to it. All figures below are
pre-layout, from transistor-level ngspice runs on the ASAP7 predictive models,
and each names the run that made it.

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
   * - ``trim_XY5`` to ``trim_XY0``
     - in
     - Offset trim of slicer XY (``eh``, ``el``, ``oh``, ``ol``),
       sign-magnitude, bit 5 the sign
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
     - set per corner to the eye centre of the pulse runs
   * - ``ck4``
     - 4 GHz
     - 275 ps
   * - ``ck2``
     - 2 GHz
     - 610 ps
   * - ``ck1``
     - 1 GHz
     - 1195 ps

The demux delays are the same at every corner. The ck4 edge sits 30 ps
later than the point that ``benches/demux.sp`` centres at typical (192.5 ps
after a change of the retimed streams), because the clock wire's insertion
rises from 45.7 ps at typical to 84.4 ps at ss_0p665v_125c with doubled wires,
and the streams change correspondingly later; each slower level follows 85 ps
behind the faster one.

Block figures
-------------

These come from the benches named, at the corner named. The channel, clock
path and DFE rows are from the sign-off run of commit a3d45a5
(``signoff run signoff/agrrx.toml``, 2026-12-20); the others from the hand-run
decks named, at the commit that added them.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - tt_0p700v_25c
     - ss_0p665v_125c
     - ss_0p665v_m40c
     - ff_0p735v_m40c
     - Bench
   * - channel
     - SDD21 at 8 GHz
     - 14.26 dB
     - (bench part)
     -
     -
     - ``benches/channel.sp``
   * - front end
     - DC gain, pads to slicer input
     - 5.93 dB
     - 6.12 dB
     - 6.14 dB
     - 5.49 dB
     - ``benches/frontend_ac.sp``
   * - front end
     - peaking at boost 0 and 7
     - 3.30, 9.81 dB
     - 3.24, 8.41 dB
     - 4.43, 10.14 dB
     - 2.65, 9.83 dB
     - ``benches/frontend_ac.sp``
   * - front end
     - residual at the slicer input with cal high and live data
     - 3.4e-6 mV
     - 3.3e-3 mV
     - 2.6e-7 mV
     - 2.0e-7 mV
     - ``benches/cal_residual.sp``
   * - slicer
     - threshold at thr +8, +32, +64
     - 24.9, 71.2, 127.4 mV
     - 31.9, 83.5, 151.5 mV
     - 24.9, 72.4, 136.2 mV
     - 20.2, 57.1, 98.1 mV
     - ``benches/slicer.sp``
   * - slicer
     - threshold at trim +31
     - 64.2 mV
     - 80.6 mV
     - 65.9 mV
     - 50.1 mV
     - ``benches/slicer.sp``
   * - DFE
     - loop, CLK to latch output
     - 33.4 ps
     - 46.1 ps
     - 39.2 ps
     - 26.6 ps
     - ``benches/dfe.sp``
   * - clock path
     - duty at the slicer pins
     - 49.85%
     - 49.79%
     - 49.95%
     - 49.90%
     - ``benches/clock.sp``
   * - clock path
     - insertion, far-end swing
     - 45.5 ps, 250 mVpp
     - 59.5 ps, 218 mVpp
     - 55.8 ps, 220 mVpp
     - 34.9 ps, 273 mVpp
     - ``benches/clock.sp``
   * - demux
     - clock to output, level 3
     - 24.0 ps
     - 30.4 ps
     - 27.5 ps
     - 19.4 ps
     - ``benches/demux.sp``

Lane figures
------------

These come from ``bash .ci/run`` on a clean clone of commit a27e563
(2026-12-20), which runs ``signoff run signoff/agrrx.toml`` whole: the lane
bench ``agrrx/lane.py`` at each corner, 416 bits of PRBS7 sent and 408
compared, schematic. "wf2" is the same corner with every wire capacitance
doubled.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors / bits
     - Inner eye
     - Latency
     - Energy per bit
     - Boost, h1, thr high / low
     - First demux level samples after a change
   * - tt_0p700v_25c
     - 0 / 408
     - 422 mV, 0.864 UI
     - 1.308 ns
     - 0.130 pJ
     - 7, 1.1 mV, +0 / +0
     - 87.5 to 96.9 ps
   * - ss_0p665v_125c
     - 0 / 408
     - 375 mV, 0.848 UI
     - 1.303 ns
     - 0.122 pJ
     - 7, 8.4 mV, +2 / -1
     - 66.2 to 81.3 ps
   * - ss_0p665v_m40c
     - 0 / 408
     - 379 mV, 0.816 UI
     - 1.301 ns
     - 0.085 pJ
     - 7, 0.8 mV, +0 / +0
     - 74.3 to 86.5 ps
   * - ff_0p735v_m40c
     - 0 / 408
     - 372 mV, 0.816 UI
     - 1.310 ns
     - 0.143 pJ
     - 7, 0.8 mV, +0 / +0
     - 101.7 to 109.0 ps
   * - tt_0p700v_25c wf2
     - 0 / 408
     - 422 mV, 0.864 UI
     - 1.294 ns
     - 0.135 pJ
     - 7, 1.2 mV, +0 / +0
     - 64.4 to 81.6 ps
   * - ss_0p665v_125c wf2
     - 0 / 408
     - 378 mV, 0.848 UI
     - 1.285 ns
     - 0.127 pJ
     - 7, 8.6 mV, +2 / -2
     - 20.0 to 57.6 ps
   * - ss_0p665v_m40c wf2
     - 0 / 408
     - 379 mV, 0.816 UI
     - 1.282 ns
     - 0.089 pJ
     - 7, 0.8 mV, +0 / +0
     - 31.0 to 59.9 ps
   * - ff_0p735v_m40c wf2
     - 0 / 408
     - 372 mV, 0.816 UI
     - 1.299 ns
     - 0.148 pJ
     - 7, 0.8 mV, +0 / +0
     - 84.3 to 97.1 ps

The codes are chosen by the lane bench from its own block runs (trim 0,
thr at about +h1 and -h1, boost from a sweep of the predicted eye), not yet by
the logic. The inner eye is measured at the slicer input against the unrolled
thresholds; latency runs from the pads to the 16-bit demux output at the
worst bit position; energy is the 0.7 V supply of the whole slice, clock
path included, over the compared bits.

.. image:: plots/eye_typical.png

The eye at the slicer input at tt_0p700v_25c from the same run, drawn by
``doc/plots/eye_plot.py``; red traces follow a 1 and blue traces a 0.
