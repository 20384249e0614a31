import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from agrrx import measure
from agrrx.prbs import nrz_pwl, prbs7, pwl_text
from agrrx.waves import crossings, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
BIT_RATE = 1.0 / UI
TX_EDGE = 20e-12
TX_SWING = 0.4          # open-circuit volts per leg, 400 mVppd into 50 ohm
TX_CM = 0.45
PAD_CAP = "150f"
CLOCK_EDGE = 15e-12
SOURCE_OHMS = 50
POWER_RAMP = 200e-12
SETTLE = 3e-9             # power-up, bias, vcm and the clock wire's self-bias settle
LANE_BITS = 416
SETTLE_BITS = 8
FLIGHT_SEARCH = 4e-9
LEAST_BITS = 254
PULSE_LEAD_BITS = 8
PULSE_TAIL_BITS = 48
RESPONSE_UI = 44
SAMPLES_PER_UI = 25
THR_STEP_V = 0.003        # planned thr step, only to pick the codes to measure
THR_MARGIN_V = 0.025
RAMP_STEP_V = 0.001       # input change per clock cycle on the threshold ramp
WORKERS = 2

# Demux clock delays after the 8 GHz source's rising edge, fixed at every
# corner (design-review finding R6). The retimed streams change 54 ps after
# the source edge at typical (45.7 ps insertion, 7.8 ps latch); at
# ss_0p665v_125c with doubled wires the insertion is 84.4 ps, and with ck4 at
# the typical centre the first level sampled 0.2 ps after a change (98 errors
# in 408 bits, sign-off run of commit a3d45a5). ck4 comes 30 ps after the point
# the demux bench centres at typical, so that the first level samples from
# 20 ps (ss_0p665v_125c, doubled wires) to 109 ps (ff_0p735v_m40c) after a
# change, inside the bench's window of about 57 ps either side of its centre;
# ck2 follows 85 ps after the ck4 edge whose bits it takes and ck1 85 ps
# after ck2.
DEMUX_DELAY = {"ck4": 275e-12, "ck2": 610e-12, "ck1": 1195e-12}

LEVELS = ("circuits/dfe.sp", "circuits/demux.sp", "circuits/rx_lane.sp")
CHANNEL = "benches/parts/board_channel.sp"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi
"""
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no convergence",
            "simulation interrupted", "fatal")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environ(cls):
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                               "SIGNOFF_CORNER") if not os.environ.get(k)]
        if missing:
            raise SystemExit(f"lane: {', '.join(missing)} not set; run it through signoff")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SystemExit(f"lane: {path} is missing")
        corner.folder.mkdir(parents=True, exist_ok=True)
        (corner.folder / ".spiceinit").write_text(SPICEINIT)
        return corner


def code_bits(value, width):
    """Sign-magnitude bits of a signed code, MSB first."""
    limit = (1 << (width - 1)) - 1
    if abs(value) > limit:
        raise ValueError(f"code {value} exceeds {width}-bit sign-magnitude")
    magnitude = [(abs(value) >> bit) & 1 for bit in range(width - 2, -1, -1)]
    return [1 if value < 0 else 0] + magnitude


def boost_bits(boost):
    if not 0 <= boost < 8:
        raise ValueError(f"boost {boost} is not a 3-bit code")
    return [(boost >> bit) & 1 for bit in (2, 1, 0)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)


def slicer_codes(trim, thr):
    return tie(code_bits(trim, 6) + code_bits(thr, 8))


def lane_codes(codes):
    parts = []
    for slicer in ("eh", "el", "oh", "ol"):
        parts.append(slicer_codes(0, codes[slicer]))
    return " ".join(parts)


def deck_head(corner, title, levels=True, channel=False):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    if levels:
        lines += [f".include {ROOT / level}" for level in LEVELS]
    if channel:
        lines.append(f".include {ROOT / CHANNEL}")
    # power-up ramp: every run starts from zero with uic, so no operating point
    # of the latches and cross-coupled stages is needed
    lines.append(f"Vdd vdd 0 PWL(0 0 {POWER_RAMP:.3g} {{vdd}})")
    return lines


def transmitter(bits, start, tag=""):
    """Bench transmitter: 50 ohm per leg, 20 ps edges, 150 fF at its pads."""
    high, low = TX_CM + TX_SWING / 2, TX_CM - TX_SWING / 2
    positive = nrz_pwl(bits, UI, TX_EDGE, low, high, start)
    negative = nrz_pwl(bits, UI, TX_EDGE, high, low, start)
    return [
        f"Vtxp{tag} txsp{tag} 0 PWL({pwl_text(positive)})",
        f"Vtxn{tag} txsn{tag} 0 PWL({pwl_text(negative)})",
        f"Rtxp{tag} txsp{tag} txp{tag} {SOURCE_OHMS}",
        f"Rtxn{tag} txsn{tag} txn{tag} {SOURCE_OHMS}",
        f"Ctxp{tag} txp{tag} 0 {PAD_CAP}",
        f"Ctxn{tag} txn{tag} 0 {PAD_CAP}",
        f"Xchannel{tag} txp{tag} txn{tag} padp{tag} padn{tag} board_channel",
        f"Cpadp{tag} padp{tag} 0 {PAD_CAP}",
        f"Cpadn{tag} padn{tag} 0 {PAD_CAP}",
    ]


def clock_source(name, node, period, delay, inverted=False, vdd="{vdd}"):
    """Square wave through a source resistor, 50% duty at the 50% level."""
    width = period / 2 - CLOCK_EDGE
    low, high = (vdd, 0) if inverted else (0, vdd)
    return [f"V{name} {node}s 0 PULSE({low} {high} {delay:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} "
            f"{width:.6g} {period:.6g})",
            f"R{name} {node}s {node} {SOURCE_OHMS}"]


def run_spice(corner, name, lines, outputs):
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text().lower()
    bad = [word for word in FAILURES if word in text.replace("warning", "")]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck.name} failed (exit {result.returncode}, {bad}); see {log}")
    tables = []
    for output in outputs:
        path = corner.folder / output
        if not path.is_file():
            raise SimulationError(f"{deck.name} wrote no {output}; see {log}")
        tables.append(read_wrdata(path))
    return tables


def control(tstop, step, vectors, output):
    # only the written vectors are kept: all nodes of the whole lane take 3.7 GB
    return [
        f".save {' '.join(vectors)}",
        ".options reltol=1e-3 rshunt=1e9 klu",
        f".tran {step:.3g} {tstop:.6g} 0 {step:.3g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
    ]


def front_end(tag, boost):
    """Termination, CTLE and gain stage loaded by four slicers at code zero, as in the lane."""
    lines = [
        f"Xterm{tag} padp{tag} padn{tag} tp{tag} tn{tag} vcm{tag} 0 vdd 0 termination",
        f"Xbias{tag} nbias{tag} vdd 0 bias",
        f"Xctle{tag} tp{tag} tn{tag} cp{tag} cn{tag} {tie(boost_bits(boost))} nbias{tag} vdd 0 ctle",
        f"Xgain{tag} cp{tag} cn{tag} sp{tag} sn{tag} nbias{tag} vdd 0 gain",
    ]
    for index in range(4):
        lines.append(f"Xload{tag}{index} sp{tag} sn{tag} clk lo{tag}{index}p lo{tag}{index}n "
                     f"{slicer_codes(0, 0)} nbias{tag} vdd 0 slicer")
    return lines


def pulse_deck(corner, boost):
    """One +1 symbol among -1 symbols, and the same run without it, to the slicer inputs.

    The two copies share the power-up and the channel's slow tail, so their
    difference is the symbol's own response.
    """
    bits = np.zeros(PULSE_LEAD_BITS + 1 + PULSE_TAIL_BITS, dtype=np.int8)
    bits[PULSE_LEAD_BITS] = 1
    start = SETTLE
    tstop = start + bits.size * UI
    lines = deck_head(corner, f"pulse response at boost {boost}", levels=False, channel=True)
    lines += transmitter(bits, start, "a") + front_end("a", boost)
    lines += transmitter(np.zeros_like(bits), start, "b") + front_end("b", boost)
    lines += clock_source("clk", "clk", 2 * UI, 0.0)
    output = f"pulse_b{boost}.txt"
    lines += control(tstop, 1e-12, ["v(spa)", "v(sna)", "v(spb)", "v(snb)"], output)
    return lines, output, start + PULSE_LEAD_BITS * UI


def response_from_pulse(table, pulse_start):
    """Symbol response sampled SAMPLES_PER_UI a UI from the symbol's start."""
    t = table["time"]
    with_symbol = table["v(spa)"] - table["v(sna)"]
    without = table["v(spb)"] - table["v(snb)"]
    grid = pulse_start + np.arange(RESPONSE_UI * SAMPLES_PER_UI) * UI / SAMPLES_PER_UI
    if grid[-1] > t[-1]:
        raise ValueError("the pulse run ends before the response does")
    return sample(t, (with_symbol - without) / 2.0, grid)


def predicted_eye(response, pattern):
    """Eye of the pattern by superposition, thresholds at +-h1 of each phase."""
    wave = measure.superpose(response, pattern, SAMPLES_PER_UI)
    peak = int(np.argmax(response))
    phases = np.arange(max(peak - SAMPLES_PER_UI, 0), peak + SAMPLES_PER_UI)
    best = None
    count = pattern.size
    index = (np.arange(count)[:, None] * SAMPLES_PER_UI + phases[None, :]) % wave.size
    samples = wave[index]
    for column, phase in enumerate(phases):
        h1 = response[phase + SAMPLES_PER_UI]
        if h1 <= 0:
            continue
        height, _, _ = measure.inner_eye(samples[:, [column]], pattern, h1, -h1, [0.0], UI)
        if best is None or height > best[0]:
            best = (height, phase, h1)
    if best is None:
        raise ValueError("the first post-cursor is nowhere positive near the main cursor")
    height, phase, h1 = best
    return height, phase * UI / SAMPLES_PER_UI, h1


def threshold_codes(h1):
    """A few thr codes about the planned codes for +h1 and -h1."""
    nominal = int(round(abs(h1) / THR_STEP_V))
    codes = {0}
    for centre in (nominal, -nominal):
        codes.update(centre + delta for delta in (-2, 0, 2))
    return sorted(code for code in codes if abs(code) <= 127)


def threshold_deck(corner, codes, span):
    """Slicers at several thr codes on one slow differential ramp from -span to +span."""
    period = 2 * UI
    cycles = int(np.ceil(2 * span / RAMP_STEP_V))
    tstop = SETTLE + cycles * period
    lines = deck_head(corner, "slicer threshold against code", levels=False)
    lines.append("Xbias nbias vdd 0 bias")
    # each leg moves half the span about the 0.5 V common mode, through 50 ohm
    for leg, sign in (("p", 1), ("n", -1)):
        low, high = 0.5 - sign * span / 2, 0.5 + sign * span / 2
        lines.append(f"Vi{leg} is{leg} 0 PWL(0 {low:.6g} {SETTLE:.6g} {low:.6g} {tstop:.6g} {high:.6g})")
        lines.append(f"Ri{leg} is{leg} in{leg} {SOURCE_OHMS}")
    lines += clock_source("clk", "clk", period, 0.2e-9)
    vectors = ["v(isp)", "v(isn)", "v(clk)"]
    for index, code in enumerate(codes):
        lines.append(f"Xs{index} inp inn clk s{index}p s{index}n {slicer_codes(0, code)} nbias vdd 0 slicer")
        lines.append(f"Xl{index} s{index}n s{index}p q{index} qb{index} vdd 0 sr_latch")
        vectors.append(f"v(q{index})")
    lines += control(tstop, 1e-12, vectors, "thresholds.txt")
    return lines, "thresholds.txt"


def thresholds_from_ramp(table, codes, vdd):
    """Differential input at the first clock cycle from which a slicer decides 1 to the end.

    The SR latch holds each decision through the next precharge, so the
    decision of a rising edge is read just before the following one.
    """
    t = table["time"]
    rising = crossings(t, table["v(clk)"], vdd / 2, +1)
    if rising.size < 3:
        raise ValueError("fewer than three clock edges on the ramp")
    ramp = sample(t, table["v(isp)"] - table["v(isn)"], rising[:-1])
    result = {}
    for index, code in enumerate(codes):
        decided = sample(t, table[f"v(q{index})"], rising[1:] - 2e-12) > vdd / 2
        zeros = np.nonzero(~decided)[0]
        if zeros.size == 0 or zeros[-1] + 1 >= decided.size:
            raise ValueError(f"the slicer at thr {code} does not switch to 1 inside the ramp")
        switch = zeros[-1] + 1
        result[code] = float(0.5 * (ramp[switch - 1] + ramp[switch]))
    return result


def code_for(threshold, table):
    """Code whose interpolated threshold is nearest the target, and that threshold."""
    codes = np.array(sorted(table))
    levels = np.array([table[c] for c in codes])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the slicer threshold is not monotonic in its code")
    fine = np.arange(codes[0], codes[-1] + 1)
    fine_levels = np.interp(fine, codes, levels)
    best = int(np.argmin(np.abs(fine_levels - threshold)))
    return int(fine[best]), float(fine_levels[best])


def clock_deck(corner, codes):
    """Clock path into the DFE, for the insertion delay from the 8 GHz source."""
    period = 2 * UI
    tstop = 2 * SETTLE
    lines = deck_head(corner, "clock path insertion")
    lines += clock_source("ckp", "ckp", period, 0.0)
    lines += clock_source("ckn", "ckn", period, 0.0, inverted=True)
    lines += [
        "Xbias nbias vdd 0 bias",
        "Vcm cm 0 0.5",
        "Rsp cm sp 50",
        "Rsn cm sn 50",
        "Xdriver ckp ckn wpa wna vdd 0 clock_driver",
        "Xwirep wpa wpb 0 clock_wire",
        "Xwiren wna wnb 0 clock_wire",
        "Xreceiver wpb wnb clk clkb vdd 0 clock_receiver",
        f"Xdfe sp sn clk clkb even odd {lane_codes(codes)} 0 0 0 0 nbias vdd 0 dfe",
    ]
    lines += control(tstop, 1e-12, ["v(ckps)", "v(clk)", "v(clkb)", "v(even)", "v(odd)"], "clock.txt")
    return lines, "clock.txt"


def clock_insertion(table, vdd, period):
    """Median delay from the source's rising edges to CLK's, over the last settle time."""
    t = table["time"]
    source = crossings(t, table["v(ckps)"], vdd / 2, +1)
    pins = crossings(t, table["v(clk)"], vdd / 2, +1)
    source = source[(source > t[-1] - SETTLE) & (source < t[-1] - 2 * period)]
    delays = measure.edge_offsets(pins, source, 2 * period)
    return float(np.median(delays))


def lane_deck(corner, bits, codes, boost, clock_delay):
    start = SETTLE
    tstop = start + bits.size * UI + 4.5e-9
    lines = deck_head(corner, "agrrx lane, PRBS7 through the channel", channel=True)
    lines += transmitter(bits, start)
    lines += clock_source("ckp", "ckp", 2 * UI, clock_delay)
    lines += clock_source("ckn", "ckn", 2 * UI, clock_delay, inverted=True)
    for name, period in (("ck4", 4 * UI), ("ck2", 8 * UI), ("ck1", 16 * UI)):
        lines += clock_source(name, name, period, clock_delay + DEMUX_DELAY[name])
    outputs = " ".join(f"d{i}" for i in range(16))
    lines.append(f"Xrx padp padn ckp ckn ck4 ck2 ck1 {outputs} {tie(boost_bits(boost))} 0 "
                 f"{lane_codes(codes)} 0 0 0 0 vdd 0 rx_lane")
    # gearbox's first register, on its own supply
    lines.append("Vddg vddg 0 {vdd}")
    for index in range(16):
        lines.append(f"Xgb{index} 0 vddg ck1 d{index} qn{index} DFFHQNx1_ASAP7_75t_L")
    vectors = ["v(padp)", "v(padn)", "v(xrx.sp)", "v(xrx.sn)", "v(ck1)", "v(ck4)", "v(xrx.even)",
               "v(xrx.odd)", "i(vdd)"]
    vectors += [f"v(d{i})" for i in range(16)] + [f"v(qn{i})" for i in range(16)]
    lines += control(tstop, 1e-12, vectors, "lane.txt")
    return lines, "lane.txt", start


def judge_lane(table, bits, start, vdd, thr_high, thr_low):
    t = table["time"]
    pad = table["v(padp)"] - table["v(padn)"]
    # The pads' eye is closed by the channel, so the flight time is taken at
    # clean edges: transitions with three equal bits before and two after,
    # found near the delay that best correlates the pads with the bits sent.
    rough = measure.correlation_delay(t, pad, bits, start, UI, FLIGHT_SEARCH)
    change = np.nonzero(np.diff(bits))[0] + 1
    clean = [k for k in change if k >= 3 and k + 2 <= bits.size
             and len(set(bits[k - 3:k])) == 1 and len(set(bits[k:k + 2])) == 1]
    sent_edges = start + np.array(clean) * UI + TX_EDGE / 2
    pad_edges = crossings(t, pad, 0.0, 0)
    delays = measure.edge_offsets(pad_edges, sent_edges + rough - UI, 1.5 * UI) + rough - UI
    flight = float(np.median(delays))

    clock = crossings(t, table["v(ck1)"], vdd / 2, +1)
    clock = clock[clock + 0.6e-9 < t[-1]]
    if clock.size < 4:
        raise ValueError("fewer than four word clock edges in the record")
    words = []
    for edge in clock[1:]:
        level = np.array([sample(t, table[f"v(qn{i})"], edge + 0.5e-9)[0] for i in range(16)])
        words.append((level < vdd / 2).astype(np.int8))
    received = np.concatenate(words)
    demux_edges = np.concatenate([crossings(t, table[f"v(d{i})"], vdd / 2, 0) for i in range(16)])
    tcq = float(measure.clock_to_output(clock, demux_edges, 16 * UI).max())
    valid = clock[:-1] + tcq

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
    height, width, _ = measure.inner_eye(samples, bits[sent_first:sent_last + 1], thr_high, thr_low,
                                         phases, UI)

    window = (np.ceil(arrival[sent_first] * 1e9) * 1e-9, np.floor(arrival[sent_last] * 1e9) * 1e-9)
    energy = measure.energy_per_bit(t, -table["i(vdd)"], vdd, window[0], window[1], BIT_RATE)
    return {
        "errors": errors,
        "bits": compared,
        "inner_eye_mv": 1e3 * height,
        "inner_eye_ui": width,
        "latency_ns": 1e9 * latency,
        "energy_pj": 1e12 * energy,
        "flight_ns": 1e9 * flight,
        "first_bit": int(sent_first),
        "last_bit": int(sent_last),
        "demux_clock_to_output_ps": 1e12 * tcq,
        "level1_after_change_ps_min": 1e12 * float(after.min()),
        "level1_after_change_ps_max": 1e12 * float(after.max()),
    }


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def main():
    corner = Corner.from_environ()
    pattern = prbs7(127)

    def pulse_job(boost):
        def job():
            lines, output, pulse_start = pulse_deck(corner, boost)
            (table,) = run_spice(corner, f"pulse_b{boost}", lines, [output])
            return response_from_pulse(table, pulse_start)
        return job

    responses = parallel([pulse_job(boost) for boost in range(8)])
    eyes = [predicted_eye(response, pattern) for response in responses]
    boost = int(np.argmax([eye[0] for eye in eyes]))
    predicted_height, phase, h1 = eyes[boost]

    measured = threshold_codes(h1)

    def threshold_job():
        lines, output = threshold_deck(corner, measured, abs(h1) + THR_MARGIN_V)
        (table,) = run_spice(corner, "thresholds", lines, [output])
        return thresholds_from_ramp(table, measured, corner.vdd)

    def clock_job():
        # thr codes only set the DACs' load on the clock, so the planned ones serve
        planned = {"eh": measured[-1], "el": measured[0], "oh": measured[-1], "ol": measured[0]}
        lines, output = clock_deck(corner, planned)
        (table,) = run_spice(corner, "clock", lines, [output])
        return clock_insertion(table, corner.vdd, 2 * UI)

    thresholds, insertion = parallel([threshold_job, clock_job])
    code_high, thr_high = code_for(h1, thresholds)
    code_low, thr_low = code_for(-h1, thresholds)
    codes = {"eh": code_high, "el": code_low, "oh": code_high, "ol": code_low}

    bits = prbs7(LANE_BITS)
    lane_start = SETTLE
    # CLK at the slicer pins rises at the eye centre of the pulse runs
    clock_delay = (lane_start + phase - insertion - CLOCK_EDGE / 2) % (2 * UI)
    lines, output, start = lane_deck(corner, bits, codes, boost, clock_delay)
    (table,) = run_spice(corner, "lane", lines, [output])
    figures = judge_lane(table, bits, start, corner.vdd, thr_high, thr_low)
    summary = {"corner": corner.name, "start": start, "bits": bits.tolist(), "boost": boost,
               "codes": codes, "thr_high": thr_high, "thr_low": thr_low, "h1": h1,
               "clock_delay": clock_delay, "insertion": insertion, "figures": figures}
    (corner.folder / "lane_summary.json").write_text(json.dumps(summary, indent=1))

    print(f"boost = {boost}")
    print(f"h1_mv = {1e3 * h1:.2f}")
    print(f"thr_high_code = {code_high}")
    print(f"thr_low_code = {code_low}")
    print(f"predicted_eye_mv = {1e3 * predicted_height:.2f}")
    print(f"clock_insertion_ps = {1e12 * insertion:.2f}")
    print(f"lane_bits_sent = {bits.size}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
