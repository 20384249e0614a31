import argparse
import json
import sys

import numpy as np

from agrrx import blocks, channel, demux, measure, modelbench
from agrrx.prbs import prbs7
from agrrx.spice import (CHANNELS, CLOCK_EDGE, SLICERS, TX_EDGE, UI, Corner, SimulationError, boost_bits,
                         channel_parts, clock_source, control, deck_head, lane_codes, run_spice, tie, transmitter)
from agrrx.waves import crossings, sample

BIT_RATE = 1.0 / UI
SETTLE = 3e-9             # power-up, bias, vcm and the clock wire's self-bias settle
TX_START = 0.0
# The transmitter sends the PRBS7 bits that precede the compared ones from
# the start of the run, so the channel holds the pattern's history when the
# first compared bit arrives. Bit 24 is the first to reach the pads after the
# settle, and on the model at tt_0p700v_25c the eye over the compared bits
# equals the periodic PRBS7 eye from 24 bits of history on the board channel
# and from 20 on the long one. Each run prints the model's difference as
# model_history_pct.
HISTORY_BITS = 24
COMPARED_BITS = 256       # sixteen whole words
LANE_BITS = HISTORY_BITS + COMPARED_BITS
TAIL = 4.0e-9             # from the end of the last bit sent to the end of the record
FLIGHT_SEARCH = 3.5e-9    # longest flight searched; the channels' are 2.0 and 2.1 ns
LEAST_BITS = 254
PRBS_PERIOD = 127
OFFSET_STEP = 1e-12       # offsets about each sampling instant, one UI either side
LOSS_FREQUENCY = 8e9
# A whole number of steps a UI. The sources set no breakpoints and the step
# stays at its maximum, so every clock edge then meets the same grid phase;
# at 2 ps (31.25 a UI) the 8 GHz edges fell on two phases in turn and the
# slicers' thresholds moved between them. 3 ps moved the eye by 1.7% against
# a 1 ps run. At 24 steps a UI (2.6 ps) the transient at ff_0p735v_m40c
# stopped with "timestep too small" during the settle (design notes).
TIME_STEP = UI / 32
GEARBOX_PIN = "0.59f"     # D pin of DFFHQNx1_ASAP7_75t_L, typical Liberty

# Demux clock delays after the 8 GHz source's rising edge, fixed at every
# corner (design-review finding R6). At ss_0p665v_125c with doubled wires
# the clock insertion is 84.4 ps, and with ck4 at
# the typical centre the first level sampled 0.2 ps after a change (98 errors
# in 408 bits, sign-off run of commit a3d45a5). ck4 comes 30 ps later; at
# ss_0p665v_125c with doubled wires the first level then samples 39.8 to
# 121.2 ps after a change, and the bench prints what that leaves beyond the
# level's required setup and hold. ck2 follows 85 ps after the ck4 edge whose
# bits it takes and ck1 85 ps after ck2.
DEMUX_DELAY = {"ck4": 275e-12, "ck2": 610e-12, "ck1": 1195e-12}


def lane_deck(corner, bits, trims, thresholds, boost, clock_delay):
    start = TX_START
    # The last word holds the last eight bits sent and is read half a word
    # clock after it is valid, 3.32 to 3.34 ns after the last bit is sent (the
    # eight lane runs of 1d9ca99).
    tstop = start + bits.size * UI + TAIL
    lines = deck_head(corner, "agrrx lane, PRBS7 through the channel", channel=True)
    # Sources without breakpoints. Each corner of a PULSE or PWL source cut
    # the step to a tenth, which cost a quarter of the run; the waveforms and
    # the 50 ohm are the same.
    lines += transmitter(bits, start, breakpoints=False, channel=corner.channel)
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
    vectors = ["v(padp)", "v(padn)", "v(xrx.sp)", "v(xrx.sn)", "v(xrx.clk)", "v(xrx.clkb)", "v(ck1)", "v(ck4)",
               "v(xrx.even)", "v(xrx.odd)", "i(vdd)"]
    vectors += [f"v(d{i})" for i in range(16)]
    lines += control(tstop, TIME_STEP, vectors, "lane.txt")
    return lines, "lane.txt", start, tstop


def channel_deck(corner):
    """The lane's channel alone between 50 ohm ports, for its loss."""
    lines = deck_head(corner, "channel loss between 100 ohm differential ports", levels=False, channel=True)
    lines += [
        "Vsrcp srcp 0 dc 0 ac 0.5",
        "Vsrcn srcn 0 dc 0 ac 0.5 180",
        "Rsrcp srcp inp 50",
        "Rsrcn srcn inn 50",
        f"Xchannel inp inn outp outn {channel_parts(corner.channel)[1]}",
        "Rloadp outp 0 50",
        "Rloadn outn 0 50",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin 161 0 {2 * LOSS_FREQUENCY:.6g}",
        "let source_re = real(v(srcp) - v(srcn))",
        "let source_im = imag(v(srcp) - v(srcn))",
        "let load_re = real(v(outp) - v(outn))",
        "let load_im = imag(v(outp) - v(outn))",
        "wrdata channel_ac.txt source_re source_im load_re load_im",
        ".endc",
    ]
    return lines, "channel_ac.txt"


def channel_loss_db(table):
    return -channel.sdd21_db(table["frequency"], table["source_re"] + 1j * table["source_im"],
                             table["load_re"] + 1j * table["load_im"], LOSS_FREQUENCY)


def sampling_instants(t, clk, clkb, vdd, start, indices, phase):
    """The rising crossing of CLK for each even bit and of CLKB for each odd one, at the slicer pins.

    Bit k starts at the transmitter at start + k UI and takes the crossing
    nearest start + k UI + phase, which must lie within one UI of it.
    """
    indices = np.asarray(indices)
    nominal = start + indices * UI + phase
    even = indices % 2 == 0
    instants = np.empty(indices.size)
    for wave, chosen in ((clk, even), (clkb, ~even)):
        if chosen.any():
            instants[chosen] = measure.nearest_edges(crossings(t, wave, vdd / 2, +1), nominal[chosen], UI)
    return instants


def judge_lane(table, bits, start, vdd, thr_high, thr_low, phase, first_compared=HISTORY_BITS):
    """Errors, eyes, latency, energy and timing of a lane record.

    phase is where CLK was placed: its rising edge at the slicer pins phase
    after an even bit starts at the transmitter.
    """
    t = table["time"]
    pad = table["v(padp)"] - table["v(padn)"]
    # The pads' eye is closed by the channel, so the flight time is taken at
    # clean edges: transitions with three equal bits before and two after,
    # found near the delay that best correlates the pads with the bits sent.
    # The record ends soon after the last word is read, so the search only
    # takes the bits that arrive inside it at the longest flight searched.
    # ngspice's first point comes one tiny step after zero, so a transmitter
    # that starts at zero has its first bit skipped here.
    usable = min(bits.size, int(np.floor((t[-1] - start - FLIGHT_SEARCH) / UI - 1e-6)))
    skip = max(0, int(np.ceil((t[0] - start) / UI)))
    if usable - skip < PRBS_PERIOD:
        raise ValueError("the record is too short to find the flight time")
    rough = measure.correlation_delay(t, pad, bits[skip:usable], start + skip * UI, UI, FLIGHT_SEARCH)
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
    if arrival[first_compared] < SETTLE:
        raise ValueError(f"bit {first_compared} reaches the pads {1e9 * arrival[first_compared]:.2f} ns into the run, "
                         f"before the {1e9 * SETTLE:.1f} ns settle ends")
    offset, errors, compared = measure.bit_errors(bits, received, offsets, first_compared, LEAST_BITS)

    word_index = np.arange(received.size) // 16
    sent_index = np.arange(received.size) + offset
    keep = (sent_index >= first_compared) & (sent_index < bits.size)
    latency = measure.worst_latency(valid[word_index[keep]], arrival[sent_index[keep]])

    sent_first, sent_last = sent_index[keep][0], sent_index[keep][-1]
    indices = np.arange(sent_first, sent_last + 1)
    compared_bits = bits[indices]
    slicer = table["v(xrx.sp)"] - table["v(xrx.sn)"]

    # each bit at the instant its own clock rises at the slicer pins
    instants = sampling_instants(t, table["v(xrx.clk)"], table["v(xrx.clkb)"], vdd, start, indices, phase)
    shifts = np.arange(-round(UI / OFFSET_STEP), round(UI / OFFSET_STEP) + 1) * OFFSET_STEP
    samples = measure.eye_samples(t, slicer, instants, shifts)
    height, width = measure.eye_at(samples, compared_bits, thr_high, thr_low, shifts, UI)
    height_off, width_off = measure.eye_at(samples, compared_bits, 0.0, 0.0, shifts, UI)
    lateness = instants - (start + indices * UI + phase)
    even = indices % 2 == 0

    # the best phase of a scan against the transmitter's bit starts
    bit_times = start + indices * UI
    phases = flight + np.arange(-0.5 * UI, 2.5 * UI, 1e-12)
    scan = measure.eye_samples(t, slicer, bit_times, phases)
    best_height, best_width, best_phase = measure.inner_eye(scan, compared_bits, thr_high, thr_low, phases, UI)
    # The slicers' kickback notches the scan just after CLK, where the clock
    # sits, so the tallest phase can jump to either side of the notch (6.6 ps
    # past the model's phase at ff_0p735v_m40c). The eye's centre at half its
    # height is where a designer would place the clock, and it stays put.
    centre = measure.eye_centre(measure.eye_heights(scan, compared_bits, thr_high, thr_low), phases)

    window = (np.ceil(arrival[sent_first] * 1e9) * 1e-9, np.floor(arrival[sent_last] * 1e9) * 1e-9)
    energy = measure.energy_per_bit(t, -table["i(vdd)"], vdd, window[0], window[1], BIT_RATE)
    return {
        "errors": errors,
        "bits": compared,
        "inner_eye_mv": 1e3 * height,
        "inner_eye_ui": width,
        "inner_eye_dfe_off_mv": 1e3 * height_off,
        "inner_eye_dfe_off_ui": width_off,
        "best_eye_mv": 1e3 * best_height,
        "best_eye_ui": best_width,
        "best_phase_ps": 1e12 * best_phase,
        "model_phase_ps": 1e12 * phase,
        "eye_centre_ps": 1e12 * centre,
        "phase_error_ui": abs(centre - phase) / UI,
        "sampling_offset_even_ps": 1e12 * float(np.median(lateness[even])),
        "sampling_offset_odd_ps": 1e12 * float(np.median(lateness[~even])),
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
    }, instants


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m agrrx.lane")
    parser.add_argument("--channel", choices=sorted(CHANNELS), default="board")
    options = parser.parse_args(arguments)
    corner = Corner.from_environ("lane")
    corner.channel = options.channel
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

    lines, output = channel_deck(corner)
    (table,) = run_spice(corner, "channel", lines, [output])
    loss = channel_loss_db(table)

    bits = prbs7(LANE_BITS)
    # CLK at the slicer pins rises at the model's sampling phase
    phase = 1e-12 * model["phase_ps"]
    clock_delay = (TX_START + phase - measured.insertion - CLOCK_EDGE / 2) % (2 * UI)
    lines, output, start, tstop = lane_deck(corner, bits, trims, thresholds, boost, clock_delay)
    cpu_model = modelbench.cpu_minutes()
    (table,) = run_spice(corner, "lane", lines, [output], tstop)
    cpu_transient = modelbench.cpu_minutes() - cpu_model
    figures, instants = judge_lane(table, bits, start, corner.vdd, thr_high, thr_low, phase)
    figures.update(level1_figures(figures))
    figures["channel_loss_db"] = loss

    # the model sees the same bits from the start of the run, after the same idle line
    eye = modelbench.model_eye(corner, binary, params, bits, figures["first_bit"], figures["last_bit"])
    figures.update(model_figures(eye, figures["inner_eye_mv"]))

    summary = {"corner": corner.name, "channel": corner.channel, "start": start, "bits": bits.tolist(),
               "boost": boost, "trims": trims, "thresholds": thresholds, "thr_high": thr_high, "thr_low": thr_low,
               "clock_delay": clock_delay, "sampling_instants": instants.tolist(), "model": model,
               "figures": figures}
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


def model_figures(eye, transistor_mv):
    """The model's eyes on the lane's bits and in steady state, and their differences."""
    return {
        "model_eye_mv": eye["lane_eye_mv"],
        "model_eye_ui": eye["lane_eye_ui"],
        "model_eye_dfe_off_mv": eye["lane_eye_dfe_off_mv"],
        "model_steady_eye_mv": eye["steady_eye_mv"],
        "model_steady_eye_ui": eye["steady_eye_ui"],
        "model_steady_eye_dfe_off_mv": eye["steady_eye_dfe_off_mv"],
        "model_history_pct": history_pct(eye["lane_eye_mv"], eye["steady_eye_mv"]),
        "model_error_pct": model_error_pct(eye["lane_eye_mv"], transistor_mv),
    }


def history_pct(lane_mv, steady_mv):
    """The model's eye on the lane's bits less its steady-state eye, in percent of the latter."""
    if steady_mv <= 0:
        raise ValueError("the model's steady-state eye is closed")
    return 100.0 * (lane_mv - steady_mv) / steady_mv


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
