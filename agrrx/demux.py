import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from agrrx import measure
from agrrx.prbs import nrz_pwl, prbs7, pwl_text
from agrrx.spice import (CLOCK_EDGE, ROOT, SOURCE_OHMS, UI, Corner, SimulationError, clock_source, control,
                         deck_head, run_spice)
from agrrx.waves import crossings, sample

BIT = 2 * UI              # the retimed streams hold each bit for 125 ps
DATA_EDGE = 20e-12        # 16 ps from 10% to 90%, as the retiming latch gives at typical
SETTLE = 0.5e-9           # supply ramp and the latches' first states
FIRST_BIT = 2             # the first bit taken, so that every taken bit follows a change
SLIDE = 2.5e-12           # each edge comes this much later within its bit than the one before
CAPTURES = 19
READ_AFTER = 60e-12       # before level 2 samples in the lane, 85 ps after the ck4 edge
LEVEL2_LAG = 335e-12      # ck2 after ck4 in the lane
STEP = 2e-12

# Setup and hold required of the first level at its pins. The lane holds
# where its first level samples the retimed streams against these, and this
# bench holds the stage's measured setup and hold under them, each in its own
# row at every corner. Benches share no results, so the two rows meet only
# in these numbers, and the lane needs no scan of its own. The scans gave
# setups of 10 to 15 ps and holds of -5 to 0 ps over the corners, in steps
# of SLIDE, and 25 ps of setup at ss_0p665v_125c with doubled wires, where
# the lane's ck4 edges come 39.8 to 121.2 ps after a change.
LEVEL1_SETUP = 27.5e-12
LEVEL1_HOLD = 2.5e-12

# Whole demux into the gearbox register. ck4 rises 67.5 ps after a change of
# the data at the source, and each slower clock lags the faster by 85 ps, as
# the lane's demux clocks do. Group g holds bits 8g to 8g+7 and leaves level 3
# on the (g+1)th rising edge of ck1; the first groups start from the uic state
# and are not compared.
CHAIN_CK4 = 192.5e-12
CHAIN_LAG = 85e-12
CHAIN_DATA_EDGE = 15e-12
CHAIN_DATA_OHMS = 100
FIRST_GROUP = 1
LAST_GROUP = 3
WORD = 16 * UI            # one ck1 period
REGISTER = "DFFHQNx1_ASAP7_75t_L"
LEVEL_NETS = {
    1: ("xdemux.bits0246", "xdemux.bits1357"),
    2: ("xdemux.bits04", "xdemux.bits26", "xdemux.bits15", "xdemux.bits37"),
    3: tuple(f"q{k}" for k in range(8)),
}
LEVEL_INPUTS = {1: ("d",), 2: LEVEL_NETS[1], 3: LEVEL_NETS[2]}
LEVEL_CLOCKS = {1: "ck4", 2: "ck2", 3: "ck1"}

# Each scan starts at its own clock offset from the bit centre and slides
# later by SLIDE at every edge. The early scan ends inside the window and the
# late scan starts inside it; the figures so far are a setup of about 10 ps
# and a hold of about 0 ps at the pins, so both scans reach well past them.
SCANS = {"early": -72.5e-12, "late": 27.5e-12}
PATTERNS = ("alternate", "inverse")


def pattern_bits(name, count=FIRST_BIT + CAPTURES + 2):
    """Every bit differs from both neighbours; the inverse pattern gives each edge the other value."""
    bits = np.arange(count) % 2
    if name == "inverse":
        bits = 1 - bits
    elif name != "alternate":
        raise ValueError(f"no data pattern {name}")
    return bits.astype(np.int8)


def scan_edges(first_offset, captures=CAPTURES):
    """Nominal source times, bits taken and clock offsets of one scan's edges.

    Edge m takes bit FIRST_BIT + m and sits first_offset + m*SLIDE from that
    bit's centre. Even m are rising edges, odd m falling ones.
    """
    m = np.arange(captures)
    bit = FIRST_BIT + m
    offset = first_offset + m * SLIDE
    times = SETTLE + (bit + 0.5) * BIT + offset
    return times, bit, offset


def level1_deck(corner):
    """Copies of demux_stage under sliding clocks, loaded as the first level in the lane.

    Every scan has one copy per data pattern on the same clock. Data comes from
    a bench source through 50 ohm with 20 ps edges; each output drives the d
    pin of a level-2 stage and a route, as bits0246 and bits1357 do in the lane.
    """
    lines = deck_head(corner, "first demux level, setup and hold", levels=False)
    count = FIRST_BIT + CAPTURES + 2
    tstop = SETTLE + (count + 1) * BIT
    for pattern in PATTERNS:
        points = nrz_pwl(pattern_bits(pattern, count), BIT, DATA_EDGE, 0, corner.vdd, SETTLE - DATA_EDGE / 2)
        lines.append(f"V{pattern} {pattern}s 0 PWL({pwl_text(points)})")
    period = 4 * BIT
    lines.append(f"Vlevel2 level2s 0 PULSE(0 {corner.vdd} {SETTLE + 1.5 * BIT + LEVEL2_LAG - CLOCK_EDGE / 2:.6g} "
                 f"{CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})")

    vectors = []
    for scan, first_offset in SCANS.items():
        times, _, _ = scan_edges(first_offset)
        # the period is two bits and two slides, so each half period slides once
        period = 2 * (BIT + SLIDE)
        lines += [
            f"V{scan} {scan}s 0 PULSE(0 {corner.vdd} {times[0] - CLOCK_EDGE / 2:.6g} {CLOCK_EDGE:.3g} "
            f"{CLOCK_EDGE:.3g} {period / 2 - CLOCK_EDGE:.6g} {period:.6g})",
            f"R{scan} {scan}s ck_{scan} {SOURCE_OHMS}",
        ]
        vectors.append(f"v(ck_{scan})")
        for pattern in PATTERNS:
            name = f"{scan}_{pattern}"
            lines += [
                f"Rd_{name} {pattern}s d_{name} {SOURCE_OHMS}",
                f"Xcopy_{name} d_{name} ck_{scan} q0_{name} q1_{name} vdd 0 demux_stage",
                f"Rl_{name} level2s ck2_{name} {SOURCE_OHMS}",
                f"Xload0_{name} q0_{name} ck2_{name} l00_{name} l01_{name} vdd 0 demux_stage",
                f"Xload1_{name} q1_{name} ck2_{name} l10_{name} l11_{name} vdd 0 demux_stage",
                f"Cq0_{name} q0_{name} 0 {{0.15f*wirefactor}}",
                f"Cq1_{name} q1_{name} 0 {{0.15f*wirefactor}}",
            ]
            vectors += [f"v(d_{name})", f"v(q0_{name})", f"v(q1_{name})"]
    lines += control(tstop, STEP, vectors, "level1.txt")
    return lines, "level1.txt", tstop


def capture_rows(t, clock, data, q0, q1, bits, first_offset, vdd):
    """Each edge of one copy: (offset, taken right, setup available, hold available).

    Edges are read at the pins and matched to the scan's nominal edges. Setup
    available is the edge less the d pin's change into the bit taken, hold
    available the change out of it less the edge. A rising edge's bit is read
    from q1 and a falling edge's from q0, both READ_AFTER past the next rising
    edge.
    """
    bits = np.asarray(bits)
    half = vdd / 2
    nominal, taken, offsets = scan_edges(first_offset)
    if taken[-1] + 1 >= bits.size:
        raise ValueError("the data pattern ends before the scan")
    changes = crossings(t, data, half, 0)
    boundaries = SETTLE + np.arange(1, bits.size) * BIT
    change_at = {}
    for j, boundary in enumerate(boundaries, start=1):
        near = changes[np.abs(changes - boundary) < BIT / 2]
        if bits[j] != bits[j - 1]:
            if near.size != 1:
                raise ValueError(f"the d pin does not change once at bit {j}")
            change_at[j] = float(near[0])
        elif near.size:
            raise ValueError(f"the d pin changes inside a run at bit {j}")

    rising = crossings(t, clock, half, +1)
    falling = crossings(t, clock, half, -1)
    rows = []
    for m, (time, bit, offset) in enumerate(zip(nominal, taken, offsets)):
        edges = rising if m % 2 == 0 else falling
        near = edges[np.abs(edges - time) < BIT / 4]
        if near.size != 1:
            raise ValueError(f"edge {m} of the scan is missing at the clock pin")
        edge = float(near[0])
        if bit not in change_at or bit + 1 not in change_at:
            raise ValueError(f"bit {bit} does not differ from both neighbours")
        after = rising[rising > edge + BIT / 2]
        read = (edge if m % 2 == 0 else after[0] if after.size else np.inf) + READ_AFTER
        if read > t[-1]:
            raise ValueError(f"the record ends before edge {m}'s bit can be read")
        level = sample(t, q1 if m % 2 == 0 else q0, read)[0]
        right = bool(level > half) == bool(bits[bit])
        rows.append((float(offset), right, edge - change_at[bit], change_at[bit + 1] - edge))
    return rows


def window(offsets, passed, setups, holds):
    """Setup and hold times from edges sorted by clock offset.

    From the edge nearest the bit centre, which must pass, the window extends
    each way while edges pass. Setup is the setup available at the last
    passing edge on the early side, hold the hold available at the last one on
    the late side. A side that never fails has not found its limit.
    """
    offsets = np.asarray(offsets, float)
    passed = np.asarray(passed, bool)
    setups = np.asarray(setups, float)
    holds = np.asarray(holds, float)
    if not offsets.size == passed.size == setups.size == holds.size or offsets.size < 3:
        raise ValueError("offsets, results and times must pair up, three edges at least")
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("the edges must be sorted by offset")
    if not np.all(np.isfinite(setups)) or not np.all(np.isfinite(holds)):
        raise ValueError("a setup or hold time is not finite")
    centre = int(np.argmin(np.abs(offsets)))
    if not passed[centre]:
        raise ValueError("the edge nearest the bit centre fails")
    early = centre
    while early > 0 and passed[early - 1]:
        early -= 1
    late = centre
    while late < offsets.size - 1 and passed[late + 1]:
        late += 1
    if early == 0:
        raise ValueError("every edge on the early side passes, so the setup time lies beyond the scan")
    if late == offsets.size - 1:
        raise ValueError("every edge on the late side passes, so the hold time lies beyond the scan")
    return float(setups[early]), float(holds[late])


def level1_times(table, vdd):
    """Setup and hold of the first level from a run of level1_deck.

    Both patterns must take the right bit at an offset for it to pass.
    Returns (setup, hold, rows of (offset, passed, setup available, hold available)).
    """
    t = table["time"]
    rows = []
    for scan, first_offset in SCANS.items():
        per_pattern = []
        for pattern in PATTERNS:
            name = f"{scan}_{pattern}"
            per_pattern.append(capture_rows(t, table[f"v(ck_{scan})"], table[f"v(d_{name})"],
                                            table[f"v(q0_{name})"], table[f"v(q1_{name})"],
                                            pattern_bits(pattern), first_offset, vdd))
        for first, second in zip(*per_pattern):
            rows.append((first[0], first[1] and second[1], min(first[2], second[2]), min(first[3], second[3])))
    rows.sort()
    setup, hold = window(*zip(*rows))
    return setup, hold, rows


def capture_margin(after_min, after_max, setup, hold, bit=BIT):
    """Smaller of the setup and hold slack of the first level in the lane.

    after_min and after_max are the least and largest time from a change of a
    retimed stream to the next ck4 edge, so the edge has after_min of setup and
    bit - after_max of hold at worst.
    """
    values = np.array([after_min, after_max, setup, hold, bit], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a capture time is not finite")
    if not 0 <= after_min <= after_max <= bit:
        raise ValueError("the times after a change must satisfy 0 <= least <= largest <= one bit")
    return float(min(after_min - setup, bit - after_max - hold))


# WHOLE DEMUX

def chain_deck(corner):
    """One stream's 1:8 demux from a PRBS7 source into the gearbox register."""
    bits = prbs7(8 * (LAST_GROUP + 2))
    tstop = (LAST_GROUP + 3) * WORD
    lines = deck_head(corner, "1:8 demux into the gearbox register", levels=False)
    lines += [f".include {ROOT / 'circuits/demux.sp'}",
              f"Vregister vdd_register 0 PWL(0 0 200p {corner.vdd})"]
    points = nrz_pwl(bits, BIT, CHAIN_DATA_EDGE, 0, corner.vdd, -CHAIN_DATA_EDGE / 2)
    lines += [f"Vdata datas 0 PWL({pwl_text(points)})", f"Rdata datas d {CHAIN_DATA_OHMS}"]
    rise4 = CHAIN_CK4
    rise2 = rise4 + 2 * BIT + CHAIN_LAG
    rise1 = rise2 + 4 * BIT + CHAIN_LAG
    for name, rise, period in (("ck4", rise4, 2 * BIT), ("ck2", rise2, 4 * BIT), ("ck1", rise1, 8 * BIT)):
        lines += clock_source(name, name, period, rise - CLOCK_EDGE / 2)
    outputs = " ".join(LEVEL_NETS[3])
    lines.append(f"Xdemux d ck4 ck2 ck1 {outputs} vdd 0 demux")
    for k in range(8):
        lines.append(f"Xregister{k} 0 vdd_register ck1 q{k} qn{k} {REGISTER}")
    vectors = ["v(d)", "v(ck4)", "v(ck2)", "v(ck1)", "i(vdd)"]
    vectors += [f"v({net})" for level in (1, 2, 3) for net in LEVEL_NETS[level]]
    vectors += [f"v(qn{k})" for k in range(8)]
    lines += control(tstop, STEP, vectors, "chain.txt")
    return lines, "chain.txt", tstop, bits


def available(changes, edges, period):
    """Least time from an input change to the next sampling edge, and from an edge to the next change.

    Only changes within one bit period of the edge count, so a run of equal
    bits sets no limit. Returns (setup available, hold available).
    """
    changes = np.sort(np.asarray(changes, float))
    edges = np.asarray(edges, float)
    if changes.size == 0 or edges.size == 0:
        raise ValueError("no input change or sampling edge to time")
    setups, holds = [], []
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if before.size and edge - before[-1] < period:
            setups.append(edge - before[-1])
        if after.size and after[0] - edge < period:
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise ValueError("no sampling edge lies within a bit of an input change")
    return float(min(setups)), float(min(holds))


def chain_figures(table, bits, vdd):
    """Errors, clock to output, latency and the time each level leaves for setup and hold."""
    t = table["time"]
    half = vdd / 2
    bits = np.asarray(bits)
    ck1 = crossings(t, table["v(ck1)"], half, +1)
    if ck1.size < LAST_GROUP + 2 or ck1[0] + (LAST_GROUP + 1.6) * WORD > t[-1]:
        raise ValueError("the record holds too few ck1 edges")
    first = ck1[0]

    # errors at level 3 and at the register one word later
    errors = register_errors = 0
    for group in range(FIRST_GROUP, LAST_GROUP + 1):
        at = first + group * WORD + WORD / 2
        for k in range(8):
            expected = bool(bits[8 * group + k])
            errors += int((sample(t, table[f"v(q{k})"], at)[0] > half) != expected)
            register_errors += int((sample(t, table[f"v(qn{k})"], at + WORD)[0] < half) != expected)

    # data delay from the source to the d pin
    start = FIRST_GROUP * WORD - BIT
    window = (t > start) & (t < (LAST_GROUP + 1) * WORD)
    d_changes = crossings(t[window], table["v(d)"][window], half, 0)
    boundaries = np.round(d_changes / BIT) * BIT
    if d_changes.size < 4 or np.any(np.abs(d_changes - boundaries) > BIT / 4):
        raise ValueError("the d pin does not follow the source's bit boundaries")
    data_delay = float(np.mean(d_changes - boundaries))

    figures = {"bits": 8 * (LAST_GROUP - FIRST_GROUP + 1), "errors": errors, "register_errors": register_errors}
    begin = first + FIRST_GROUP * WORD - WORD / 2
    for level in (1, 2, 3):
        clock = table[f"v({LEVEL_CLOCKS[level]})"]
        period = 2 ** level * BIT
        rising = crossings(t, clock, half, +1)
        both = np.sort(np.concatenate((rising, crossings(t, clock, half, -1))))
        both = both[(both > begin) & (both < first + (LAST_GROUP + 1) * WORD)]
        outputs = np.concatenate([crossings(t, table[f"v({net})"], half, 0) for net in LEVEL_NETS[level]])
        outputs = outputs[outputs > begin]
        figures[f"clk_to_q_ps_l{level}"] = 1e12 * float(measure.clock_to_output(rising, outputs, period).max())
        setup, hold = np.inf, np.inf
        for net in LEVEL_INPUTS[level]:
            changes = crossings(t, table[f"v({net})"], half, 0)
            s, h = available(changes, both, period / 2)
            setup, hold = min(setup, s), min(hold, h)
        figures[f"setup_available_ps_l{level}"] = 1e12 * setup
        figures[f"hold_available_ps_l{level}"] = 1e12 * hold

    # latency from the d pin to level 3, worst bit
    latency = 0.0
    for k, net in enumerate(LEVEL_NETS[3]):
        for crossing in crossings(t, table[f"v({net})"], half, 0):
            index = int(np.floor((crossing - first) / WORD + 1e-9))
            if not FIRST_GROUP <= index <= LAST_GROUP:
                continue
            latency = max(latency, crossing - ((8 * index + k) * BIT + data_delay))
    if latency <= 0:
        raise ValueError("no level-3 output changed in the compared groups")
    figures["latency_ps"] = 1e12 * latency
    current = -table["i(vdd)"][window]
    times = t[window]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    figures["demux_current_ua"] = 1e6 * float(charge / (times[-1] - times[0]))
    return figures


def margins(figures, setup, hold):
    """Each level's setup and hold margin against the stage's own setup and hold.

    Level 1's margin holds for this bench's ck4 only; the lane times its own.
    The figures without a level are the worse of levels 2 and 3, whose clocks
    lag as in the lane.
    """
    result = {}
    for level in (1, 2, 3):
        result[f"setup_margin_ps_l{level}"] = figures[f"setup_available_ps_l{level}"] - 1e12 * setup
        result[f"hold_margin_ps_l{level}"] = figures[f"hold_available_ps_l{level}"] - 1e12 * hold
    result["setup_margin_ps"] = min(result["setup_margin_ps_l2"], result["setup_margin_ps_l3"])
    result["hold_margin_ps"] = min(result["hold_margin_ps_l2"], result["hold_margin_ps_l3"])
    return result


def level1_spare(setup, hold, setup_required=LEVEL1_SETUP, hold_required=LEVEL1_HOLD):
    """How far the first level's measured setup and hold stay under their requirement, in ps."""
    values = np.array([setup, hold, setup_required, hold_required], float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a setup or hold time is not finite")
    return {"level1_setup_spare_ps": 1e12 * (setup_required - setup),
            "level1_hold_spare_ps": 1e12 * (hold_required - hold)}


def run_level1(corner):
    lines, output, tstop = level1_deck(corner)
    (table,) = run_spice(corner, "level1", lines, [output], tstop)
    return level1_times(table, corner.vdd)


def main():
    corner = Corner.from_environ("demux")

    def chain():
        lines, output, tstop, bits = chain_deck(corner)
        (table,) = run_spice(corner, "chain", lines, [output], tstop)
        return chain_figures(table, bits, corner.vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(job) for job in (chain, lambda: run_level1(corner))]
        figures, (setup, hold, _) = [job.result() for job in jobs]
    figures["setup_ps"] = 1e12 * setup
    figures["hold_ps"] = 1e12 * hold
    figures.update(level1_spare(setup, hold))
    figures.update(margins(figures, setup, hold))
    for name in ("RFACTOR", "CFACTOR", "WIREFACTOR"):
        print(f"{name.lower()} = {float(os.environ[f'SIGNOFF_{name}']):g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"demux: {error}", file=sys.stderr)
        sys.exit(1)
