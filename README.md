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

RESULTS_TABLE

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
