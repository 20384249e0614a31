import json
import sys

import numpy as np

from agrrx import blocks, demux, measure, modelbench
from agrrx.prbs import prbs7
from agrrx.spice import (CLOCK_EDGE, SLICERS, TX_EDGE, UI, Corner, SimulationError, boost_bits, clock_source,
                         control, deck_head, lane_codes, run_spice, tie, transmitter)
from agrrx.waves import crossings, sample

BIT_RATE = 1.0 / UI
SETTLE = 3e-9             # power-up, bias, vcm and the clock wire's self-bias settle
FLIGHT_LEAD = 2.0e-9      # the transmitter starts this much before the settle ends
LANE_BITS = 264           # sixteen whole words after the first SETTLE_BITS
SETTLE_BITS = 8
TAIL = 4.0e-9             # from the end of the last bit sent to the end of the record
FLIGHT_SEARCH = 3.5e-9    # longest flight searched; the channel's is 2.0 ns
LEAST_BITS = 254
PRBS_PERIOD = 127
# A whole number of steps a UI. The sources set no breakpoints and the step
# stays at its maximum, so every clock edge then meets the same grid phase;
# at 2 ps (31.25 a UI) the 8 GHz edges fell on two phases in turn and the
# slicers' thresholds moved between them. 3 ps moved the eye by 1.7% against
# a 1 ps run.
TIME_STEP = UI / 32
GEARBOX_PIN = "0.59f"     # D pin of DFFHQNx1_ASAP7_75t_L, typical Liberty

# Demux clock delays after the 8 GHz source's rising edge, fixed at every
# corner (design-review finding R6). The retimed streams change 54 ps after
# the source edge at typical (45.7 ps insertion, 7.8 ps latch); at
# ss_0p665v_125c with doubled wires the insertion is 84.4 ps, and with ck4 at
# the typical centre the first level sampled 0.2 ps after a change (98 errors
# in 408 bits, sign-off run of commit a3d45a5). ck4 comes 30 ps later; at
# ss_0p665v_125c with doubled wires the first level then samples 39.8 to
# 121.2 ps after a change, and the bench prints what that leaves beyond the
# level's required setup and hold. ck2 follows 85 ps after the ck4 edge whose
# bits it takes and ck1 85 ps after ck2.
DEMUX_DELAY = {"ck4": 275e-12, "ck2": 610e-12, "ck1": 1195e-12}


def lane_deck(corner, bits, trims, thresholds, boost, clock_delay):
    # the transmitter starts before the settle ends, so the first bits reach
    # the pads as the bias and the clock wire's self-bias settle
    start = SETTLE - FLIGHT_LEAD
    # The last word holds bits 256 to 263 and is read half a word clock after
    # it is valid, 3.32 to 3.34 ns after the last bit is sent (the eight lane
    # runs of 1d9ca99).
    tstop = start + bits.size * UI + TAIL
    lines = deck_head(corner, "agrrx lane, PRBS7 through the channel", channel=True)
    # Sources without breakpoints. Each corner of a PULSE or PWL source cut
    # the step to a tenth, which cost a quarter of the run; the waveforms and
    # the 50 ohm are the same.
    lines += transmitter(bits, start, breakpoints=False)
    lines += clock_source("ckp", "ckp", 2 * UI, clock_delay, breakpoints=False)
    lines += clock_source("ckn", "ckn", 2 * UI, clock_delay, inverted=True, breakpoints=False)
    for name, period in (("ck4", 4 * UI), ("ck2", 8 * UI), ("ck1", 16 * UI)):
        lines += clock_source(name, name, period, clock_delay + DEMUX_DELAY[name], breakpoints=False)
    outputs = " ".join(f"d{i}" for i in range(16))
    lines.append(f"Xrx padp padn ckp ckn ck4 ck2 ck1 {outputs} {tie(boost_bits(boost))} 0 "
                 f"{lane_codes(trims, thresholds)} 0 0 0 0 vdd 0 rx_lane")
    # The gearbox register's D pins load the demux outputs. The kit's extracted
    # flip-flops cost 40% of the lane's run time and sample a word that is
    # stable for a whole word clock, so the bench reads the outputs itself.
    for index in range(16):
        lines.append(f"Cgb{index} d{index} 0 {GEARBOX_PIN}")
    vectors = ["v(padp)", "v(padn)", "v(xrx.sp)", "v(xrx.sn)", "v(ck1)", "v(ck4)", "v(xrx.even)",
               "v(xrx.odd)", "i(vdd)"]
    vectors += [f"v(d{i})" for i in range(16)]
    lines += control(tstop, TIME_STEP, vectors, "lane.txt")
    return lines, "lane.txt", start, tstop


def judge_lane(table, bits, start, vdd, thr_high, thr_low):
    t = table["time"]
    pad = table["v(padp)"] - table["v(padn)"]
    # The pads' eye is closed by the channel, so the flight time is taken at
    # clean edges: transitions with three equal bits before and two after,
    # found near the delay that best correlates the pads with the bits sent.
    # The record ends soon after the last word is read, so the search only
    # takes the bits that arrive inside it at the longest flight searched.
    usable = min(bits.size, int(np.floor((t[-1] - start - FLIGHT_SEARCH) / UI - 1e-6)))
    if usable < PRBS_PERIOD:
        raise ValueError("the record is too short to find the flight time")
    rough = measure.correlation_delay(t, pad, bits[:usable], start, UI, FLIGHT_SEARCH)
    change = np.nonzero(np.diff(bits))[0] + 1
    clean = [k for k in change if k >= 3 and k + 2 <= bits.size
             and len(set(bits[k - 3:k])) == 1 and len(set(bits[k:k + 2])) == 1]
    sent_edges = start + np.array(clean) * UI + TX_EDGE / 2
    pad_edges = crossings(t, pad, 0.0, 0)
    delays = measure.edge_offsets(pad_edges, sent_edges + rough - UI, 1.5 * UI) + rough - UI
    flight = float(np.median(delays))

    # each word is read in the middle of the time it is stable at the demux
    # outputs, between the ck1 edge that launched it and the next one
    clock = crossings(t, table["v(ck1)"], vdd / 2, +1)
    demux_edges = np.concatenate([crossings(t, table[f"v(d{i})"], vdd / 2, 0) for i in range(16)])
    delays = measure.clock_to_output(clock, demux_edges, 16 * UI)
    tcq, tcq_min = float(delays.max()), float(delays.min())
    clock = clock[clock + 8 * UI + tcq < t[-1]]
    if clock.size < 4:
        raise ValueError("fewer than four word clock edges in the record")
    words = []
    for edge in clock:
        level = np.array([sample(t, table[f"v(d{i})"], edge + 8 * UI + tcq)[0] for i in range(16)])
        words.append((level > vdd / 2).astype(np.int8))
    received = np.concatenate(words)
    valid = clock + tcq

    # where the first demux level samples the retimed streams
    changes = np.concatenate([crossings(t, table[f"v(xrx.{s})"], vdd / 2, 0) for s in ("even", "odd")])
    ck4 = np.concatenate([crossings(t, table["v(ck4)"], vdd / 2, d) for d in (+1, -1)])
    after = measure.clock_to_output(np.sort(changes), ck4[ck4 > changes.min()], 2 * UI)

    arrival = start + np.arange(bits.size) * UI + TX_EDGE / 2 + flight
    # one offset per pattern phase: the one whose word arrives 0 to 127 UI before it is valid
    middle = len(words) // 2
    offsets = []
    for offset in range(-16 * len(words), bits.size):
        first_bit = 16 * middle + offset
        if 0 <= first_bit < bits.size and 0 < valid[middle] - arrival[first_bit] <= 127 * UI:
            offsets.append(offset)
    first_sent = SETTLE_BITS
    offset, errors, compared = measure.bit_errors(bits, received, offsets, first_sent, LEAST_BITS)

    word_index = np.arange(received.size) // 16
    sent_index = np.arange(received.size) + offset
    keep = (sent_index >= first_sent) & (sent_index < bits.size)
    latency = measure.worst_latency(valid[word_index[keep]], arrival[sent_index[keep]])

    sent_first, sent_last = sent_index[keep][0], sent_index[keep][-1]
    bit_times = start + np.arange(sent_first, sent_last + 1) * UI
    phases = flight + np.arange(-0.5 * UI, 2.5 * UI, 1e-12)
    slicer = table["v(xrx.sp)"] - table["v(xrx.sn)"]
    samples = measure.eye_samples(t, slicer, bit_times, phases)
    compared_bits = bits[sent_first:sent_last + 1]
    height, width, _ = measure.inner_eye(samples, compared_bits, thr_high, thr_low, phases, UI)
    height_off, width_off, _ = measure.inner_eye(samples, compared_bits, 0.0, 0.0, phases, UI)

    window = (np.ceil(arrival[sent_first] * 1e9) * 1e-9, np.floor(arrival[sent_last] * 1e9) * 1e-9)
    energy = measure.energy_per_bit(t, -table["i(vdd)"], vdd, window[0], window[1], BIT_RATE)
    return {
        "errors": errors,
        "bits": compared,
        "inner_eye_mv": 1e3 * height,
        "inner_eye_ui": width,
        "inner_eye_dfe_off_mv": 1e3 * height_off,
        "inner_eye_dfe_off_ui": width_off,
        "latency_ns": 1e9 * latency,
        "energy_pj": 1e12 * energy,
        "flight_ns": 1e9 * flight,
        "first_bit": int(sent_first),
        "last_bit": int(sent_last),
        "demux_clock_to_output_ps": 1e12 * tcq,
        "gearbox_hold_ps": 1e12 * tcq_min,
        "gearbox_setup_ps": 1e12 * (16 * UI - tcq),
        "level1_after_change_ps_min": 1e12 * float(after.min()),
        "level1_after_change_ps_max": 1e12 * float(after.max()),
    }


def main():
    corner = Corner.from_environ("lane")
    measured, binary, params, model = modelbench.train(corner)
    modelbench.report(measured, model)
    if model["done"] != 1:
        raise ValueError(f"training on the model stopped with fail cause {int(model['fail_cause'])}, "
                         "so the lane has no codes")
    boost = int(model["boost"])
    trims = {name: int(model[f"trim_{name}"]) for name in SLICERS}
    thresholds = {name: int(model[f"thr_{name}"]) for name in SLICERS}
    thr_high = blocks.slicer_threshold(measured.thr_table, measured.trim_table, thresholds["eh"], trims["eh"])
    thr_low = blocks.slicer_threshold(measured.thr_table, measured.trim_table, thresholds["el"], trims["el"])

    bits = prbs7(LANE_BITS)
    # CLK at the slicer pins rises at the model's sampling phase
    phase = 1e-12 * model["phase_ps"]
    start = SETTLE - FLIGHT_LEAD
    clock_delay = (start + phase - measured.insertion - CLOCK_EDGE / 2) % (2 * UI)
    lines, output, start, tstop = lane_deck(corner, bits, trims, thresholds, boost, clock_delay)
    cpu_model = modelbench.cpu_minutes()
    (table,) = run_spice(corner, "lane", lines, [output], tstop)
    cpu_transient = modelbench.cpu_minutes() - cpu_model
    figures = judge_lane(table, bits, start, corner.vdd, thr_high, thr_low)
    figures.update(level1_figures(figures))

    eye = modelbench.model_eye(corner, binary, params, bits, figures["first_bit"], figures["last_bit"])
    figures["model_eye_mv"] = eye["lane_eye_mv"]
    figures["model_eye_dfe_off_mv"] = eye["lane_eye_dfe_off_mv"]
    figures["model_error_pct"] = model_error_pct(eye["lane_eye_mv"], figures["inner_eye_mv"])

    summary = {"corner": corner.name, "start": start, "bits": bits.tolist(), "boost": boost,
               "trims": trims, "thresholds": thresholds, "thr_high": thr_high, "thr_low": thr_low,
               "clock_delay": clock_delay, "model": model, "figures": figures}
    (corner.folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))

    print(f"thr_high_mv = {1e3 * thr_high:.2f}")
    print(f"thr_low_mv = {1e3 * thr_low:.2f}")
    print(f"lane_bits_sent = {bits.size}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes_model = {cpu_model:.2f}")
    print(f"cpu_minutes_transient = {cpu_transient:.2f}")
    print(f"cpu_minutes = {modelbench.cpu_minutes():.2f}")
    return 0


def level1_figures(figures, setup=demux.LEVEL1_SETUP, hold=demux.LEVEL1_HOLD):
    """Capture margin of the first demux level in the lane against its setup and hold requirement, in ps."""
    margin = demux.capture_margin(1e-12 * figures["level1_after_change_ps_min"],
                                  1e-12 * figures["level1_after_change_ps_max"], setup, hold)
    return {"level1_setup_required_ps": 1e12 * setup, "level1_hold_required_ps": 1e12 * hold,
            "level1_margin_ps": 1e12 * margin}


def model_error_pct(model_mv, transistor_mv):
    """Difference of the model's eye height from the transistors', in percent of the latter."""
    if transistor_mv <= 0:
        raise ValueError("the transistor eye is closed, so the model cannot be compared with it")
    return 100.0 * abs(model_mv - transistor_mv) / transistor_mv


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
