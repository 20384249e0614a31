# agrrx

agrrx is a receiver slice for accelerator-to-accelerator links: one NRZ lane
at 16 Gb/s, from the pads to sixteen bits at 1 GHz, on ASAP7 low-threshold
FinFETs at 0.7 V. The pad signal is terminated, equalised by one RC-degenerated
CML CTLE stage, amplified by a CML gain stage and sampled by a half-rate
loop-unrolled one-tap DFE of four StrongARM slicers. Each half-rate stream is
deserialised 1:8 in transistors. The 8 GHz half-rate clock reaches the slicers
over a capacitively driven 200 um wire: pseudo-differential inverter drivers
feed the wire through series capacitors, and self-biased inverters with
cross-coupled buffers restore CMOS levels and duty cycle at the far end.

The design is pre-layout. Every block is a hand-written SPICE subcircuit of
`nmos_lvt` and `pmos_lvt` devices, simulated in ngspice with ideal resistors
and capacitors scaled by the corner's spread and 0.15 fF on every local net.

## Block diagram

```
TX model -- board channel -- pads -- termination -- ctle -- gain --+-- slicer EH -- SR --+
 (bench)      (bench)                 |                             +-- slicer EL -- SR --+-- mux E -- latch E -- retime -- demux 1:8 --+
                              vcm, cal gates                        +-- slicer OH -- SR --+-- mux O -- latch O -- retime -- demux 1:8 --+-- 16 b @ 1 GHz
                                                                    +-- slicer OL -- SR --+                                              |
CKP/CKN 8 GHz -- clock_driver -- Cc -- clock_wire (200 um M7) -- clock_receiver -- CLK/CLKB          gearbox register (kit DFFHQNx1)
demux clocks 4, 2, 1 GHz from the bench, each at its own fixed delay to the 8 GHz source
```

Each mux is selected by the other phase's D-latch. The even stream then
passes a latch on CLKB and one on CLK, and the odd stream a latch on CLK, so
both streams change on the same CLK edge and hold for 125 ps at the first
demux level.

## Results

Every figure below is from one run: `bash .ci/run` (unit tests, then
`signoff run signoff/agrrx.toml` whole) on a clean clone of commit a27e563,
2026-12-20, which ended SIGNOFF OPEN. All are schematic: transistor-level
ngspice on the ASAP7 models, pre-layout, with estimated wire loads. No figure
comes from a model yet, and no layout exists. The lane figures are from 416
bits of PRBS7 a run, of which 408 are compared; a run this short proves no low
error rate, and ngspice adds no device noise in transient.

| Row | Limit | tt_0p700v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_m40c |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared | 0 / at least 254 | 0 / 408 | 0 / 408 | 0 / 408 | 0 / 408 |
| Inner eye at the slicer input | 50 mV, 0.35 UI (slow corner) | 422 mV, 0.864 UI | 375 mV, 0.848 UI | 379 mV, 0.816 UI | 372 mV, 0.816 UI |
| Latency, pad to demux output | 2.0 ns (slow corner) | 1.308 ns | 1.303 ns | 1.301 ns | 1.310 ns |
| Energy per bit, clock path included | 0.6 pJ (typical) | 0.130 pJ | 0.122 pJ | 0.085 pJ | 0.143 pJ |
| Slicer clock duty | 48 to 52% | 49.84% | 49.78% | 49.95% | 49.89% |
| Clock insertion, far-end swing, power | none | 45.5 ps, 250 mV, 218 uW | 59.5 ps, 218 mV, 195 uW | 55.8 ps, 220 mV, 177 uW | 34.9 ps, 273 mV, 251 uW |
| DFE errors, loop margin (own rows) | 0, at least 0 ps | 0, 29.1 ps | 0, 16.4 ps | 0, 23.3 ps | 0, 35.9 ps |
| Retimed hold, even / odd (own rows) | at least 100 ps | 111.6 / 111.6 ps | 105.5 / 104.9 ps | 109.1 / 108.9 ps | 115.5 / 115.5 ps |
| Codes: boost, h1, thr high / low | chosen by the lane bench | 7, 1.1 mV, +0 / +0 | 7, 8.4 mV, +2 / -1 | 7, 0.8 mV, +0 / +0 | 7, 0.8 mV, +0 / +0 |

With every wire capacitance doubled (wirefactor 2, stretch rows, which gate
nothing) the same run gave 0 errors in 408 bits at all four corners, inner
eyes of 372 to 422 mV and 0.816 to 0.864 UI, latency 1.282 to 1.299 ns,
0.135 pJ a bit at typical, duty 49.79 to 50.01% and clock insertion 49.5 to
84.3 ps. The channel gives 14.26 dB of loss at 8 GHz (limit 14.0 to 14.5 dB), a
pulse check of 0.032% (limit 5%) and a step delay of 2.04 ns.

The CTLE takes its largest boost at every corner, which leaves h1 at 0.8 to
8.6 mV over the eight runs and the unrolled thresholds within two thr steps of zero; the DFE does
little on this channel at these codes. The codes are the lane bench's own
choice, not yet the logic's (see below).

`doc/plots/channel_loss.png` is drawn by `doc/plots/channel_plot.py` from the
channel bench, and `doc/plots/eye_typical.png` by `doc/plots/eye_plot.py`
from the lane at tt_0p700v_25c of the run above.

## Running it

Two commands set the project up and run it from a clone:

```
make lane      # installs the Python packages, then runs the lane at tt_0p700v_25c and prints its figures
make test      # unit tests, then `signoff run signoff/agrrx.toml` whole; prints signoff/pending
```

`make lane CORNER=ss_0p665v_125c` runs another corner. `make channel` and
`make clock` run those benches alone, and `make plots` redraws the plots from
the last sign-off run. `bash .ci/run` is what CI runs: it installs what is
missing and calls `make test`.
`make test` took 59 minutes on 8 cores in the run above, and 39 minutes in a
second clean-clone run of commit c1abc62 (which changed comments only and gave
the same figures), against an aim of 30 minutes: the eight lane runs (four
corners, each also with doubled wires) take 25 to 35 minutes each and run side
by side, after the pulse and clock runs of each corner.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every simulation |
| the ASAP7 kit in `$PDK_ROOT/asap7` | BSIM-CMG models and the `DFFHQNx1_ASAP7_75t_L` netlist |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python 3 with numpy, pytest and matplotlib | the lane script, its measurements, tests and plots |

`signoff run` ends with SIGNOFF OPEN while any row stands in
`signoff/pending`. That is not a sign-off: the list holds every figure not met
yet and every part of the specification not built yet, each with its reason.

## The lane bench

`agrrx/lane.py` is the lane bench. It takes the corner from `signoff`
(`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`) and runs, in this order:

1. Pulse responses through the transmitter model, channel, pads,
   termination, CTLE and gain stage, loaded by four slicers, for each of the
   eight boost codes. Each run holds a second copy of the same path without the
   pulse, and the difference is the symbol response.
2. The PRBS7 eye of each response by superposition. The boost with the
   largest inner eye is taken, and h1 and the sampling phase come from it.
3. A threshold ramp on the transistor slicers at a few thr codes about +h1 and
   -h1, and a clock-path run for its insertion delay.
4. The whole transistor lane: 416 bits of PRBS7 (seed 0x7F) through the
   channel, with the 8 GHz phase set so that CLK reaches the slicers at the
   eye centre of step 2. The sixteen demux outputs drive sixteen
   `DFFHQNx1_ASAP7_75t_L` cells clocked at 1 GHz, and the bits are read from
   those registers.

It prints `errors`, `bits` (compared from the eighth bit sent, once the
flight time has passed, to the last whole word), `inner_eye_mv` and
`inner_eye_ui` at the slicer input against the unrolled thresholds,
`latency_ns` (pad to 16-bit demux output, worst bit position), `energy_pj`
(0.7 V supply of the whole slice, clock path included, over the compared
bits) and the codes it used.

The codes are not yet the logic's. Until the sequencer trains them on the
model, the lane bench chooses them itself from its block runs: trim 0 on every
slicer, thr at +h1 and -h1 of the measured pulse response, and boost from the
sweep of step 2. `signoff/pending` keeps a row for this.

Runs start from a 200 ps supply ramp with `uic` and let the bias, vcm and the
clock wire's self-bias settle for 3 ns before the first bit, because the
latches and the cross-coupled stages have no reliable operating point. The
lane decks use KLU, which is about 13 times faster than the default solver on
the whole lane.

## Repository

| Path | Content |
|---|---|
| `circuits/` | one leaf block a file, and the levels `dfe.sp`, `demux.sp` and `rx_lane.sp` |
| `benches/` | `channel.sp` and `clock.sp` (in sign-off), block benches run by hand, `parts/board_channel.sp` |
| `agrrx/` | the lane bench, the channel post script and the measurements, in Python |
| `tests/` | pytest tests of the measurements; inputs in `tests/cases/` |
| `signoff/` | `agrrx.toml`, the locked `agrrx.limits.toml` and `pending` |
| `doc/` | datasheet, design review table, design notes and plots |
