# agrrx

agrrx is a receiver slice for accelerator-to-accelerator links: one NRZ lane
at 16 Gb/s, from the pads to a 32-bit word at 500 MHz, on ASAP7 low-threshold
FinFETs at 0.7 V. The pad signal is terminated, equalised by one
RC-degenerated CML CTLE stage, amplified by a CML gain stage and sampled by a
half-rate loop-unrolled one-tap DFE of four StrongARM slicers. Each half-rate
stream is deserialised 1:8 in transistors. The 8 GHz half-rate clock reaches
the slicers over a capacitively driven 200 um wire: pseudo-differential
inverter drivers feed the wire through series capacitors, and self-biased
inverters with cross-coupled buffers restore CMOS levels and duty cycle at the
far end.

The logic beside the slice (`rtl/`, SystemVerilog) makes the last 2:1 step to
the 32-bit word, checks PRBS7 and PRBS31, calibrates the slicer offsets,
searches for PRBS lock over the DFE threshold, trains the thresholds by
sign-sign LMS, holds the codes and scans the margin, under an APB3 register
block. It trains on real-number models of the slice (`model/`) whose
parameters come from transistor runs of the blocks at the same corner, and
the transistor lane then runs on exactly the codes the logic found.

The analog slice is pre-layout. Every analog block is a hand-written SPICE
subcircuit of `nmos_lvt` and `pmos_lvt` devices, simulated in ngspice with
ideal resistors and capacitors scaled by the corner's spread and 0.15 fF on
every local net. The logic is placed and routed by the kit's stock OpenROAD
flow and timed on its extracted parasitics at the slow and fast corners.

## Block diagram

```
TX model -- board channel -- pads -- termination -- ctle -- gain --+-- slicer EH -- SR --+
 (bench)      (bench)                 |                             +-- slicer EL -- SR --+-- mux E -- latch E -- retime -- demux 1:8 --+
                              vcm, cal gates                        +-- slicer OH -- SR --+-- mux O -- latch O -- retime -- demux 1:8 --+-- 16 b @ 1 GHz
                                                                    +-- slicer OL -- SR --+                                              |
CKP/CKN 8 GHz -- clock_driver -- Cc -- clock_wire (200 um M7) -- clock_receiver -- CLK/CLKB                            rx_logic (RTL): gearbox,
demux clocks 4, 2, 1 GHz from the bench, each at its own fixed delay to the 8 GHz source             PRBS checker, sequencer, margin scan,
                                                                                                     APB3 registers -- 32 b @ 500 MHz
                                      boost, cal, trim and thr codes, mux force  <-------------------'
```

Each mux is selected by the other phase's D-latch. The even stream then
passes a latch on CLKB and one on CLK, and the odd stream a latch on CLK, so
both streams change on the same CLK edge and hold for 125 ps at the first
demux level.

## Results

Every figure in the table below comes from one run: `bash .ci/run` (unit
tests, RTL lint, then `signoff run signoff/agrrx.toml` whole) on a clean
clone of commit 99a943c with an empty HOME, 2026-12-22, which ended SIGNOFF
OPEN with all five faults caught. The table is the output of `make results`
on that run's `spec/values.csv`; where a row gives several values at a
corner, the one nearest its limit is shown. Figures are schematic
(transistor-level ngspice on the ASAP7 models, pre-layout, with estimated
wire loads), except `training_time`, `class_level_*`, the logic rows and
`model_eye_agreement`'s model side, which come from `rx_logic` and the
real-number models in Verilator with parameters measured by transistor runs
of the blocks at the same corner (model), and the flow rows, which come
from the routed layout of `rx_logic` with the parasitics that the flow
extracted (extracted). Each lane run sends 280 bits of PRBS7 from the start
of the run, the first 24 only to fill the channel with the pattern's
history, and compares the other 256; a run this short proves no low error
rate, and ngspice adds no device noise in transient.

| Row | Limit | tt_0p700v_25c | ss_0p665v_125c | ss_0p665v_m40c | ff_0p735v_m40c |
|---|---|---|---|---|---|
| channel_loss | at least 14, at most 14.5 dB | 14.26 |  |  |  |
| channel_pulse_check | at most 5 % | 0.0319 |  |  |  |
| prbs7_errors_typical | at most 0 bits | 0 |  |  |  |
| prbs7_errors | at most 0 bits | 0 | 0 | 0 | 0 |
| prbs7_bits | at least 254 bits | 256 | 256 | 256 | 256 |
| inner_eye_height | at least 50 mV |  | 213 | 156.2 |  |
| inner_eye_width | at least 0.35 UI |  | 0.912 | 0.896 |  |
| slicer_offset_trimmed | at most 10 mV | 2.199 | 2.593 | 7.31 | 7.387 |
| mismatch_seeds | at least 16 seeds | 16 | 16 | 16 | 16 |
| slicer_clock_duty | at least 48, at most 52 % | 49.69 | 49.23 | 50.1 | 49.92 |
| latency | at most 2 ns |  | 1.3 | 1.298 |  |
| energy_per_bit | at most 0.6 pJ | 0.1714 |  |  |  |
| model_eye_agreement | at most 20 % | 1.189 | 0.2353 | 0.7599 | 2.642 |
| training_time | at most 10000 word clocks | 1519 | 1378 | 1799 | 1820 |
| logic_bench_failures | at most 0 failures | 0 |  |  |  |
| logic_bench_cases | at least 4 cases | 31 |  |  |  |
| logic_reset_unknown | at most 0 outputs | 0 |  |  |  |
| flow_word_clock | at most 2 ns | 2 |  |  |  |
| flow_derate | at least 5 % | 5 |  |  |  |
| flow_setup_slow | at least 0 ns | 0.5419 |  |  |  |
| flow_hold_slow | at least 0 ns | 0.0475 |  |  |  |
| flow_setup_fast | at least 0 ns | 0.6185 |  |  |  |
| flow_hold_fast | at least 0 ns | 0.0242 |  |  |  |
| flow_route_violations | at most 0 violations | 0 |  |  |  |
| latency_stretch | at most 1.5 ns (stretch) |  | 1.3 | 1.298 |  |
| clock_insertion | none (stretch) | 48.49 | 63.48 | 58.51 | 37.23 |
| clock_power | none (stretch) | 249.5 | 220.1 | 201.1 | 293.1 |
| long_channel_errors | at most 0 bits | 0 |  |  |  |
| long_channel_bits | at least 254 bits | 256 |  |  |  |
| long_channel_model_agreement | at most 20 % | 11.02 |  |  |  |
| long_channel_eye_height | at least 50 mV (stretch) | 89.46 |  |  |  |
| long_channel_eye_dfe_off | none (stretch) | 52.54 |  |  |  |
| long_channel_phase | at most 0.1 UI (stretch) | 0.06394 |  |  |  |
| long_channel_loss | at least 20 dB (stretch) | 21.39 |  |  |  |
| frontend_peaking_boost0 | at least 3, at most 10 dB | 4.26 | 3.774 | 5.386 | 3.497 |
| frontend_peaking_boost7 | at least 3, at most 10 dB | 9.021 | 7.461 | 9.595 | 8.652 |
| frontend_limit | at least 25 mV | 110.5 | 139 | 82.99 | 89.83 |
| frontend_dc_gain | none (stretch) | 1.658 | 2.648 | 1.989 | 0.7801 |
| cal_residual | at most 5 mV | 0.3802 | 0.5219 | 0.5228 | 0.2235 |
| cal_residual_leg | at most 5 mV | 0.2123 | 0.2844 | 0.2725 | 0.1373 |
| cal_residual_live | at least 25 mV | 105.5 | 124.7 | 82.39 | 86.11 |
| demux_errors | at most 0 bits | 0 | 0 | 0 | 0 |
| demux_register_errors | at most 0 bits | 0 | 0 | 0 | 0 |
| demux_setup_margin | at least 0 ps | 50.5 | 38.91 | 42 | 55.11 |
| demux_hold_margin | at least 0 ps | 187.3 | 198.9 | 190.5 | 182.9 |
| demux_latency | none (stretch) | 1136 | 1143 | 1140 | 1132 |
| demux_level1_setup | at least 0 ps | 17.49 | 12.49 | 12.49 | 17.49 |
| demux_level1_hold | at least 0 ps | 2.511 | 7.509 | 2.509 | 2.514 |
| demux_capture_margin | at least 0 ps | 31.86 | 37.02 | 41.54 | 18.7 |
| dfe_errors | at most 0 bits | 0 | 0 | 0 | 0 |
| dfe_loop_margin | at least 0 ps | 32.53 | 22.49 | 27.59 | 39.22 |
| dfe_hold_even | at least 100 ps | 116.5 | 113.5 | 114.8 | 118.3 |
| dfe_hold_odd | at least 100 ps | 116.5 | 113.4 | 114.9 | 118.4 |
| class_level_full_scale | at most 0.9 of full scale | 0.4371 | 0.5 | 0.303 | 0.3335 |
| class_level_margin | at most 0.8 of full scale | 0.4371 | 0.5 | 0.303 | 0.3335 |
| slicer_trim_step | at most 4 mV | 2.538 | 2.777 | 2.317 | 2.725 |
| slicer_trim_rises | at least 0.1 mV | 1.742 | 2.039 | 1.616 | 1.466 |
| slicer_thr_rises | at least 0.1 mV | 1.37 | 1.798 | 1.394 | 1.456 |
| thr_settling | at most 5 ns | 0.125 | 0.125 | 0.125 | 0.125 |
| trim_settling | at most 5 ns | 0.5 | 0.5 | 0.75 | 0.625 |
| dac_disturbance | at most 1 steps | 0.2951 | 0.1891 | 0.251 | 0.4339 |
| dac_power_up | at most 3 ns | 1.5 | 1.75 | 2 | 1.375 |
| dac_window_drift | at most 0.25 steps | 0.0065 | 0.0187 | 0.0313 | 0.002 |
| trim_range | at least 4.5 sigma | 5.454 | 5.997 | 4.293 (missed) | 4.951 |
| cal_failures | at most 0 seeds | 0 | 0 | 0 | 0 |
| thr_reach_failures | at most 0 slicers | 0 | 0 | 0 | 0 |
| eye_height_wires1x | at least 50 mV (stretch) | 189.2 |  |  | 151.6 |
| eye_width_wires1x | at least 0.35 UI (stretch) | 0.896 |  |  | 0.88 |
| latency_wires1x | at most 2 ns (stretch) | 1.304 |  |  | 1.307 |
| model_phase | at most 0.1 UI | 0.005733 | 0.01823 | 0.01058 | 0.01714 |
| eye_width_wires2x (wirefactor 2) | at least 0.3 UI (stretch) | 0.896 | 0.912 | 0.88 | 0.88 |
| eye_height_wires2x (wirefactor 2) | at least 50 mV (stretch) | 189.9 | 211.8 | 156.9 | 153.4 |
| errors_wires2x (wirefactor 2) | at most 0 bits (stretch) | 0 | 0 | 0 | 0 |
| latency_wires2x (wirefactor 2) | at most 2 ns (stretch) | 1.29 | 1.283 | 1.282 | 1.297 |
| energy_wires2x (wirefactor 2) | at most 0.6 pJ (stretch) | 0.1766 |  |  |  |
| duty_wires2x (wirefactor 2) | at least 48, at most 52 % (stretch) | 49.8 | 49.33 | 50.19 | 49.96 |
| demux_level1_setup_wires2x (wirefactor 2) | at least 0 ps (stretch) | 12.49 | 2.491 | 7.492 | 17.49 |
| demux_level1_hold_wires2x (wirefactor 2) | at least 0 ps (stretch) | 7.511 | 7.51 | 7.509 | 7.514 |
| demux_capture_margin_wires2x (wirefactor 2) | at least 0 ps (stretch) | 34.08 | -26.6 (missed) | 14.42 | 34.25 |
| model_agreement_wires2x (wirefactor 2) | at most 20 % (stretch) | 0.44 | 0.7005 | 0.03597 | 1.178 |
| dfe_loop_margin_wires2x (wirefactor 2) | at least 0 ps (stretch) | 27.93 | 15.55 | 21.98 | 36.01 |
| dfe_hold_even_wires2x (wirefactor 2) | at least 100 ps (stretch) | 114.5 | 110.7 | 112.4 | 116.9 |
| dfe_hold_odd_wires2x (wirefactor 2) | at least 100 ps (stretch) | 114.5 | 110.1 | 112.3 | 117 |
| training_time_wires2x (wirefactor 2) | at most 10000 word clocks (stretch) | 1382 | 1348 | 1791 | 1731 |
| model_phase_wires2x (wirefactor 2) | at most 0.1 UI (stretch) | 0.005786 | 0.02001 | 0.00176 | 0.0152 |

Rows marked missed stand in `signoff/pending` with their reasons:
`trim_range` at ss_0p665v_m40c (the trim reaches 4.29 sigma of the
predicted offset sigma there against 4.5, after four recorded attempts;
5.45, 6.00 and 4.95 sigma at the other corners), and the stretch row
`demux_capture_margin_wires2x` at ss_0p665v_125c with doubled wires. The
offset after trim is 2.2 to 7.4 mV on the worst of 64 slicers at every
corner, with the trim set at that corner. No seed fails calibration, and
every H slicer can reach its seed's class levels.

The eye rows are taken at the instant CLK and CLKB rise at the slicer pins,
with the pattern's history in the channel, and the model's eye at its own
phase agrees with them within 1.4% on the specification's channel. The
transistors' eye centre lies 0.002 to 0.022 UI from the model's phase
(`model_phase`). On the 24-section channel (21.4 dB at 8 GHz), where the
slicer input stays out of the gain stage's limit, the lane has no error in
256 bits, an eye of 85.1 mV (52.9 mV with the DFE off) and the model agrees
within 11.1%. The slicers' kickback takes about 10 mV from the (1,1) level
just after each clock edge, so the eye at the sampling instant is a few
percent under the best phase of a scan (design notes).

The slicer's trim is a 14-fin second input pair on the StrongARM's
integrating nodes, driven by two 6-bit R-2R ladders with trim6 as the sign,
so every trim step is set by resistor ratios and the ratio of the two
pairs' gm (1.47 to 2.78 mV over the four corners, sign change included). Its
gates carry no capacitor, so a swing from -63 to +63 settles within a step
in 0.5 to 0.75 ns. The thr DAC has one array of resistor-degenerated units
whose gate line stays on the shared DAC reference through 1 kohm and
100 fF at every code, and two sign switches at the unit drains steer its
current to one side or the other, so a sign change settles within a clock
period and the lines power up with the reference in 1.4 to 2.0 ns.
The SR latch behind each slicer has no kickback-balance capacitors,
so a slicer's threshold does not depend on its last decision. The bias
block and the front end's tails are sized for threshold mismatch. The model
picks boost 7 at every corner and the trained thresholds stay within a few
codes of zero, so on this channel the CTLE does the equalising and the DFE
changes the eye by a few percent. On a channel whose eye only the DFE opens,
the logic bench's `dfe_only` case reaches HOLD through the lock search with
the trained H thresholds within one code of the model's class midpoint.

The logic is routed with no violation. The flow bench (`flow/flow.py`)
runs the stock OpenROAD flow of `$FLOW_HOME` on `rx_logic` for asap7 with
the low-threshold cells, clk_word at 2 ns and clk_demux at 1 ns from one
divider, a 5% derate early and late, repair and timing at the slow and fast
corners, and reads the flow's own final SDC, metrics and a slack report by
corner that its last step writes from the parasitics that OpenRCX
extracted. Worst setup slack is +0.5419 ns at the slow corner and +0.6185
ns at the fast one, worst hold slack +0.0475 ns and +0.0242 ns. The datasheet
gives the cell count, area and the settings; `doc/plots/layout.png` is the
routed layout.

Faults (each a patch applied to a copy, `tests/faults/`), all caught in the
same run: `training_timeout` leaves the training time-out unable to fire,
so the logic bench's `train_timeout` and `timeout_at_release` cases end in
HOLD and `logic_bench_failures` fails with 2; `gain_load` raises the gain stage's loads, so
that the largest class level passes 0.8 of the thr DAC's full scale and
`class_level_margin` fails at every corner; `trim_sign` swaps the trim's
sign switches, so every trim step falls and `slicer_trim_rises` fails at
every corner; `trim_gate_slow` puts 20 fF on each trim gate, so that the
trim takes 5 ns to settle at one corner and longer than the bench's 6 ns
window at the other three, and `trim_settling` fails; `route_first_pass` limits detailed routing to its first pass,
which leaves 2,149 violations, so `flow_route_violations` fails while the
flow still finishes and reports.

`make budget` on the same run sums the block benches' currents and delays
to 0.169 pJ/bit and 1.288 ns at tt_0p700v_25c, against the lane's 0.171
pJ/bit (-1.3%) and 1.304 ns (-1.2%). The lane's energy was 0.124 pJ/bit
in the run of 0873964, before the present slicer DACs (a 600 uA reference,
14-fin trim pairs and 40-fin tails). The energy per bit leaves out the
bench's 8 GHz source and the demux and word clocks; a divider chain and its
buffers for those clocks are estimated at 70 uW (0.004 pJ/bit) at typical
(`make clock-divider`, datasheet).

`doc/wires2x.rst` is the doubled-wire report of the same run (`make
wires2x`). `doc/crossed_corners.rst` holds the crossed-corner runs of
commit 496a8fa (`make crossed`, 98 runs, 96 with a result), whose circuits
predate the cal gates' drain-to-source capacitors, the 3.8 fF of
slicer-input wiring and the present slicer DACs. At every
crossing with a result the model bench trains to boost 7 with a model eye
of 131 to 263 mV, and the clock, dfe, demux and cal_residual benches hold
every row. One thing misses there and stands in `signoff/pending`: the
CTLE's boost 0 peaks 1.6 to 2.6 dB with fast passives and boost 7 10.5 to
10.9 dB at ff with slow passives at -40 C. The thr DAC's top codes at ss's
process with fast passives, which outran the slicer's input pair there,
read every step rising with the present DAC (`signoff sim` of the slicer
and model benches at those two crossings; `make crossed` was not run
again, design notes).

The plots in `doc/plots/` are drawn by the scripts beside them (`make
plots`) from the same run: the channel's loss (`channel_loss.png`), the
lane's eye at tt_0p700v_25c and at ss_0p665v_m40c (`eye_typical.png`,
`eye_slow.png`, schematic), the training trace at tt_0p700v_25c
(`training_trace.png`, model), the margin scan as a bathtub of PRBS errors
against threshold offset from the logic bench's `margin_scan` case
(`margin_scan.png`, model at typical) and the routed layout of `rx_logic`
(`layout.png`, from the flow's GDS, drawn with KLayout's Python module).

## Running it

Two commands set the project up and run it from a clone:

```
make lane      # installs the Python packages, then trains on the model and runs the lane at tt_0p700v_25c
make test      # unit tests and RTL lint, then `signoff run signoff/agrrx.toml` whole; prints signoff/pending
```

`make lane` prints the lane's figures when the run ends, after about 7 to 8
CPU-minutes at tt_0p700v_25c (on the machine of the run below). `make lane CORNER=ss_0p665v_125c` runs another corner, `make
lane-wires2x` the same lane with every wire capacitance doubled, and `make
lane-long` the lane on the 24-section channel. `make model` runs the model
bench alone (block runs, then training) and prints the training figures and
codes; `make logic` runs the logic bench; `make flow` runs the stock OpenROAD
flow on `rx_logic` (a thread for every core, or `NUM_CORES`; about 50
CPU-minutes); `make lint`
lints and synthesises the RTL; `make channel` and `make clock` run those
benches; `make model-params` refreshes the logic bench's typical parameters
from a model bench run. After `make test`, `make plots` redraws the plots,
`make results` and `make cputime` print every row at every corner and the
CPU-minutes per bench, and `make budget` prints the numpy budget's energy and
latency beside the lane's (`python3 model/budget.py tests/cases/model_tt.txt`
prints its eye and error-rate part). `make mutants` runs the logic bench on
copies with each deliberate bug of `tests/mutants/` applied, outside CI, and
`make clock-divider` estimates a divider chain for the demux clocks. `bash
.ci/run` is what CI runs: it installs what is missing and calls `make test`.

The clean-clone `bash .ci/run` of commit 99a943c with an empty HOME took
27.0 minutes (1,621 s) on 8 otherwise idle cores, against a limit of 45 and
an aim of 30. Its benches and faults cost 193.8 CPU-minutes (`make cputime`
on that run) against a budget of 240, and every bench stayed within its own
budget. A clean-clone run of 53a4619, which changed only comments and
documents since, took 28.3 minutes (1,696 s) and 202.9 CPU-minutes with the
same figure in every row and all five faults caught. The clean-clone run of
61af9ad, the same circuits with a longer settling deck, took 30.5 minutes
(1,831 s). The same benches cost 335.3 CPU-minutes in the run of 0873964
(46.5 minutes), the flow bench 50.1 of them against 24.3 in the run of
99a943c with the same settings, so the machine of 99a943c ran about twice
as fast a core. The clean-clone run of 24bf170, which changed only
documents since 53a4619, ran on a machine of the slower kind. It took 59.4
minutes (3,563 s) and 424.6 CPU-minutes, 2.2 times the CPU of 99a943c, with
the same figure in every row and all five faults caught. There the run
misses its 45 minutes and seven benches their budgets, and `ci_time` stands
in `signoff/pending`. The table below is that of 99a943c.

| Bench or fault | Runs | CPU-minutes | Budget a run |
|---|---|---|---|
| lane | 8 | 53.1 (6.7 to 8.4 a run) | about 10 |
| lane_long | 1 | 6.7 | about 10 |
| mismatch | 4 | 42.7 (10.3 to 10.9 a run) | 12 |
| flow | 1 | 24.3 | about 50 |
| demux | 8 | 8.8 | 2.5 |
| model | 4 | 8.0 | 3 |
| clock | 8 | 4.9 | 1.5 |
| dfe | 8 | 4.5 | 2 |
| cal_residual | 4 | 3.4 | 2.5 |
| dac_settling | 4 | 3.1 | 1 |
| slicer | 4 | 2.9 | 2.5 |
| logic | 1 | 2.8 | 3.5 |
| frontend | 4 | 0.4 | 2.5 |
| channel | 1 | 0.1 | 1 |
| fault route_first_pass (flow bench) | 1 | 12.8 | its bench's |
| fault gain_load (model bench) | 4 | 7.2 | its bench's |
| fault trim_gate_slow (dac_settling bench) | 4 | 3.1 | its bench's |
| fault training_timeout (logic bench) | 1 | 2.6 | its bench's |
| fault trim_sign (slicer bench) | 4 | 2.6 | its bench's |
| all | 74 | 193.8 | 240 |

Earlier clean-clone runs and their times are in `doc/design_notes.rst`.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every circuit simulation |
| the ASAP7 kit in `$PDK_ROOT/asap7` | BSIM-CMG models |
| Verilator 5 | the model and logic benches, RTL lint |
| Icarus Verilog 13 | the logic's reset test |
| Yosys with `read_slang` | RTL synthesis check |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with its Python in `$PYTHON_EXE` (klayout) | the logic's layout flow and the layout plot |
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| Python 3 with numpy, pytest and matplotlib | the bench scripts, their measurements, tests and plots |

`signoff run` ends with SIGNOFF OPEN while any row stands in
`signoff/pending`. That is not a sign-off: the list holds every figure not met
yet and every part of the specification not built yet, each with its reason.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| channel | RLGC board channel, AC and pulse against the inverse FFT of its S21 | `channel_loss`, `channel_pulse_check` |
| clock | clock path into real slicer and latch loads, bias block | `slicer_clock_duty`, clock insertion and power |
| dfe | unrolled loop and retiming in the worst select pattern at h1 = 70 mV, about 40 mV either side of each threshold | `dfe_errors`, `dfe_loop_margin`, `dfe_hold_even`, `dfe_hold_odd`, and the same at wirefactor 2 |
| slicer | threshold search on the slicer with the bias block and the shared DAC reference at 18 thr and trim codes, at the output common mode of the front end at rest | `slicer_trim_step`, `slicer_trim_rises`, `slicer_thr_rises` |
| dac_settling | four slicers on one DAC reference behind the front end at rest, from the supply ramp, then thr +40 to -38, 63 to 64 and 0 to 127 and trim -63 to +63 and 31 to 32, one at a time; each clock period's mean unit current and trim gate difference against the settled value | `thr_settling`, `trim_settling`, `dac_disturbance`, `dac_power_up`, `dac_window_drift` |
| frontend | termination, CTLE and gain stage into four slicers: AC per boost, DC sweep and limit fit | `frontend_peaking_boost0`, `frontend_peaking_boost7`, `frontend_limit`, `frontend_dc_gain` |
| cal_residual | PRBS7 through the channel with cal high, then low | `cal_residual`, `cal_residual_leg`, `cal_residual_live` |
| demux | level-1 setup and hold scan against the stated requirement, then the 1:8 demux into the kit's flip-flops, at wirefactor 1 and 2 | `demux_errors`, `demux_register_errors`, `demux_setup_margin`, `demux_hold_margin`, `demux_latency`, `demux_level1_setup`, `demux_level1_hold` |
| mismatch | 16 seeds with every device's threshold offset drawn by device name, calibration by `rx_logic` on trim tables refined until every code it visits is measured, offset after trim and the reach's least ends searched on the transistors at a 1 ps step, the offset sigma predicted from every drawn device's measured sensitivity, spread of the tails and the slicer common mode | `slicer_offset_trimmed`, `mismatch_seeds`, `trim_range`, `cal_failures`, `thr_reach_failures` |
| model | block runs (the settling deck among them), parameters, `rx_logic` trained on the model, which checks every counted decision against the DACs' measured settling | `training_time`, `class_level_full_scale`, `class_level_margin` |
| lane | the model bench's steps, then the transistor lane on the logic's codes | PRBS7, eye, latency, energy, `model_eye_agreement`, `model_phase`, `demux_capture_margin` |
| lane_long | the lane on the 24-section channel at tt_0p700v_25c | `long_channel_errors`, `long_channel_bits`, `long_channel_model_agreement` and stretch rows |
| logic | self-checking Verilator bench of `rx_logic` around the model at typical, Icarus reset test | `logic_bench_failures`, `logic_bench_cases`, `logic_reset_unknown` |
| flow | stock OpenROAD flow on `rx_logic` for asap7 (LVT, synthesis at the slow corner), repaired and timed at the slow and fast corners with a 5% derate, routed, from the flow's own final SDC, reports and metrics | `flow_word_clock`, `flow_derate`, `flow_setup_slow`, `flow_hold_slow`, `flow_setup_fast`, `flow_hold_fast`, `flow_route_violations` |

The lane bench prints `errors`, `bits` (compared from the 25th bit sent to
the last), `inner_eye_mv` and `inner_eye_ui` at the slicer input at the
instant each bit's clock rises at the slicer pins, against the unrolled
thresholds, `inner_eye_dfe_off_mv` against zero, `best_eye_mv` and
`eye_centre_ps` of a phase scan, `phase_error_ui`, `latency_ns` (pad to 16-bit demux
output, worst bit position), `energy_pj` (0.7 V supply of the whole slice,
clock path included, over the compared bits), `model_error_pct` (the model's
eye height at its own phase against the transistors' on the same bits),
`model_steady_eye_mv` and `model_history_pct` (the model's periodic PRBS7
eye and how far the lane's bits fall from it), `channel_loss_db`, the codes,
and where
the first demux level samples the retimed streams. Lane runs start from a
200 ps supply ramp with `uic`, since the latches and cross-coupled stages have
no reliable operating point, and the transmitter starts at the start of the
run, so the 24 bits ahead of the first compared one reach the pads as the
bias and the clock wire's self-bias settle. The
decks use KLU and a maximum step of 1.95 ps, 32 to a UI, and the lane's
clocks and transmitter are B sources through 50 ohm, which set no
breakpoints, so every clock edge meets the same phase of the time grid. Every bench prints its
own CPU time: command benches as `cpu_minutes`, decks as ngspice's analysis
time, and `make cputime` tables them for the last `make signoff`.

The logic bench's cases are listed in the datasheet. Two longer studies run
outside CI, and their generated reports are committed with their
generators: `make crossed` runs each block's shortest bench at the crossed
corners and writes `doc/crossed_corners.rst`, and `make wires2x` reads a
sign-off run's `spec/values.csv` and writes `doc/wires2x.rst` with
`doc/plots/wires2x.png`, every margin at wirefactor 1 and 2.

## How the lane gets its codes

The model bench (`agrrx/modelbench.py`) measures the blocks at the corner and
writes the model's parameters into its run folder:

- one DC sweep and eight AC runs (one per boost) from the transmitter through
  the channel, termination, CTLE and gain stage into four slicer loads. The
  AC transfer times the transmitter's symbol gives the linear symbol response
  of each boost, and the DC sweep gives the small-signal gain, the output
  common mode and the limit A of y = A tanh(x/A);
- a threshold search on the transistor slicers at thr codes 0, +-64, +-96,
  +-127 and trim +-63, at the front end's output common mode, from an
  operating point with the clock low: each slicer's input starts near its
  code's threshold and moves once a cycle, up after a 0 and down after a 1,
  by a step that starts at 0.27 V and shrinks by 0.55 a cycle, and closes on
  the threshold in 14 cycles;
- the clock path into the DFE, for the insertion delay and duty at the slicer
  pins over 4 periods after a 3 ns settle;
- an AC run of the front end at boost 7 with cal high and then low, whose
  largest ratio up to 8 GHz, times the gain stage's compression of the main
  cursor, is the model's cal leak;
- the settling bench's deck, whose thr and trim settling times the model
  holds every counted decision to: a decision counted sooner after its
  slicer's code changed fails the run.

Verilator then runs `rx_logic` with the models (`benches/model/tb_model.sv`)
from reset to HOLD. The boost comes from the model: it is the boost whose
PRBS7 inner eye, against thresholds at the class midpoints, is the largest,
and the sampling phase is that eye's best phase. The logic's sequencer then
calibrates the offsets and trains the thresholds on the model, and the bench
reads the codes back over APB3. The lane bench (`agrrx/lane.py`) repeats
these steps (benches share no results), places the 8 GHz clock so that CLK
reaches the slicers at the model's phase, and runs the transistor lane with
exactly those codes. The transmitter sends PRBS7 from the start of the run,
so the 24 bits ahead of the first compared one fill the channel's memory
during the settle. The bench compares 256 bits and takes every bit's sample
at the instant its own clock (CLK or CLKB) rises at the slicer pins. It
prints the eye there against the trained thresholds and against zero (the
DFE off), the model's eye at its own phase on the same bits and in steady
state, and the distance of the transistors' eye centre from the model's
phase. Bench `lane_long` does the same on a 24-section channel (21.4 dB at
8 GHz, `benches/parts/long_channel.sp`) at tt_0p700v_25c, where the slicer
input stays out of the gain stage's limit, so the model's linear part is
compared as well.

## Repository

| Path | Content |
|---|---|
| `circuits/` | one leaf block a file, and the levels `dfe.sp`, `demux.sp` and `rx_lane.sp` |
| `benches/` | sign-off decks `channel.sp`, `clock.sp`, `dfe.sp`, `slicer.sp`, `frontend.sp`, `cal_residual.sp`; `model/`, `logic/` and `mismatch/` testbench tops and the harness they share in `common/`; `parts/board_channel.sp` and `parts/long_channel.sp`; `clock_divider.sp`, a divider estimate outside sign-off |
| `rtl/` | `rx_gearbox`, `rx_prbs`, `rx_sequencer`, `rx_margin`, `rx_regs`, `rx_logic` |
| `flow/` | the flow bench's script, its ORFS configuration, SDC, power grid and step scripts |
| `model/` | real-number models of front end, slicers, clock path and slice; `budget.py` |
| `agrrx/` | the lane, model, logic, demux and mismatch bench scripts, the channel post script, the measurements, and the crossed-corner and doubled-wire report generators, in Python |
| `tests/` | pytest tests of the measurements and scripts; inputs in `tests/cases/`, fault patches in `tests/faults/`, the logic's mutants and their runner in `tests/mutants/` |
| `signoff/` | `agrrx.toml`, the locked `agrrx.limits.toml` and `pending` |
| `doc/` | datasheet, design review table, design notes and plots |
