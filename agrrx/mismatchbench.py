import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from agrrx.mismatch import renamed, subcircuit, with_threshold_offsets
from agrrx.modelbench import NOISE_MV
from agrrx.spice import (CHANNEL, CLOCK_EDGE, PAD_CAP, ROOT, SLICERS, SOURCE_OHMS, TX_CM, TX_SWING, UI, Corner,
                         SimulationError, boost_bits, clock_source, code_bits, tie)
from agrrx.waves import read_wrdata, sample

SEEDS = tuple(range(1000, 1016))
WORKERS = 2
BATCH = 8                 # seeds a deck

# Every device of these blocks draws its own threshold offset for each seed.
# The SR latches behind the slicers are not drawn: they act only after the
# StrongARM has regenerated to the rails, so their offsets move no threshold,
# and the search only reads their state. The clock path, muxes and demux are
# not simulated; the bench drives CLK and CLKB.
DRAWN = ("termination", "bias", "ctle", "gain", "slicer_ref", "slicer")
EVEN = ("eh", "el")       # sample on CLK, the odd slicers on CLKB
HIGH = ("eh", "oh")       # the slicers that training places at the class levels
BOOST = 7                 # the lane's boost; the boost capacitors carry no current at DC

PERIOD = 2 * UI
FIRST_EDGE = 50e-12       # first rising edge of CLK, after the operating point
# The decisions of the first cycles after the operating point are not used.
# With one such cycle a slicer of seed 1014 at trim 31 still decided 9 mV
# away from its threshold in the next cycle; two, four and eight agreed
# within one bracket (tt_0p700v_25c).
WARMUP = 2
DECISION_LEAD = 10e-12    # the SR latch is read this long before the next rising edge
TRACK_CAP = 1e-12
# The kit's OSDI model gives ngspice no truncation error, so the step is
# TIME_STEP throughout and the thresholds move with it, about with its
# square. On seed 1000 at tt_0p700v_25c (the slicer before its DAC redesign),
# 2 ps moved the twelve table thresholds by up to 5.0 mV and the four at
# trim 0 by up to 1.9 mV against a 0.5 ps run, and 1 ps by up to 1.8 mV.
# A 1 ps step would cost 1.7 times as much.
TIME_STEP = 2e-12

# SEARCHES
# Each search halves its step every cycle, so it reaches about 1.6 first
# steps either side of its centre and brackets the threshold within 0.8 of
# its last step. The table's brackets (+-1.8 mV) are no finer than the time
# step's error; the final search's are +-0.2 mV.
TABLE_TRIMS = (-31, 0, 31)
TABLE_STEP = 72e-3
TABLE_CENTER = 60e-3      # the ends of the table are searched about +-60 mV, near the trim's reach
TABLE_DECISIONS = 6
FINAL_STEP = 8e-3
FINAL_DECISIONS = 6
WIDE_STEP = 160e-3        # a search that ran out of its range is repeated this wide
WIDE_DECISIONS = 10
REACH_DECISIONS = 1
THR_FULL = 127
TRIM_FULL = 31

RESULT = re.compile(r"^seed (\d+) status ([0-9a-f]{8}) trim (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
LOCK_STATE = 4            # calibration passed
FAIL_STATE = 7


@dataclass(frozen=True)
class Search:
    """One slicer's codes and the input it sweeps, relative to the front end's output."""
    trim: int
    thr: int
    center: float
    step: float           # first step in volts; zero holds the input at center
    decisions: int


# DEVICE DRAWS

def drawn_cells(netlist, seed, sigma_vt):
    """Renamed copies of every drawn block for one seed, each slicer with its own draw.

    Returns (subcircuit text, {role: subcircuit name}). The draws come in a
    fixed order from one generator seeded by the seed alone.
    """
    rng = np.random.default_rng(seed)
    texts = []
    names = {}
    for cell in DRAWN:
        roles = [f"slicer_{name}" for name in SLICERS] if cell == "slicer" else [cell]
        source = subcircuit(netlist, cell)
        for role in roles:
            names[role] = f"{role}_m{seed}"
            texts.append(with_threshold_offsets(renamed(source, names[role]), rng, sigma_vt))
    return "\n".join(texts), names


# DECKS

def dfe_lines(tag, names, clocks, codes):
    """The DAC reference, the four slicers and their SR latches, as circuits/dfe.sp connects them.

    clocks and codes are {slicer: clock net} and {slicer: (trim, thr)}; each
    slicer's inputs are i{slicer}p{tag} and i{slicer}n{tag}, and its SR latch
    output q{slicer}{tag}.
    """
    lines = [f"Xref{tag} dacref{tag} vdd 0 {names['slicer_ref']}"]
    for slicer in SLICERS:
        trim, thr = codes[slicer]
        lines += [
            f"Xs{slicer}{tag} i{slicer}p{tag} i{slicer}n{tag} {clocks[slicer]} o{slicer}p{tag} o{slicer}n{tag} "
            f"{tie(code_bits(trim, 6) + code_bits(thr, 8))} dacref{tag} vdd 0 {names['slicer_' + slicer]}",
            f"Xr{slicer}{tag} o{slicer}n{tag} o{slicer}p{tag} q{slicer}{tag} qb{slicer}{tag} vdd 0 sr_latch",
        ]
    return lines


def front_end_lines(tag, names, cal, pads):
    """Termination, bias, CTLE and gain stage; pads is (p, n) of the far end's open-circuit nodes."""
    return [
        f"Rpp{tag} {pads[0]} padp{tag} {SOURCE_OHMS}",
        f"Rpn{tag} {pads[1]} padn{tag} {SOURCE_OHMS}",
        f"Cpp{tag} padp{tag} 0 {PAD_CAP}",
        f"Cpn{tag} padn{tag} 0 {PAD_CAP}",
        f"Xterm{tag} padp{tag} padn{tag} tp{tag} tn{tag} vcm{tag} {cal} vdd 0 {names['termination']}",
        f"Xbias{tag} nbias{tag} vdd 0 {names['bias']}",
        f"Xctle{tag} tp{tag} tn{tag} cp{tag} cn{tag} {tie(boost_bits(BOOST))} "
        f"nbias{tag} vdd 0 {names['ctle']}",
        f"Xgain{tag} cp{tag} cn{tag} sp{tag} sn{tag} nbias{tag} vdd 0 {names['gain']}",
    ]


def deck_start(corner, title, cells):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [cells[seed][0] for seed in sorted(cells)]
    lines.append("Vdd vdd 0 {vdd}")
    return lines


def levels_deck(corner, cells):
    """Front ends at DC: cal high behind an idle far end, and cal low after long runs of ones and zeros.

    The long runs come through the board channel, so its DC loss is in the
    class levels.
    """
    lines = deck_start(corner, "front-end output with cal high and after long runs", cells)
    lines.append(f".include {ROOT / CHANNEL}")
    high, low = TX_CM + TX_SWING / 2, TX_CM - TX_SWING / 2
    lines += [f"Vidle idle 0 {TX_CM}", f"Vone one 0 {high}", f"Vzero zero 0 {low}"]
    names = []
    for seed in sorted(cells):
        lines += front_end_lines(f"{seed}c", cells[seed][1], "vdd", ("idle", "idle"))
        for kind, legs in (("s", ("one", "zero")), ("d", ("zero", "one"))):
            tag = f"{seed}{kind}"
            lines += [
                f"Rtxp{tag} {legs[0]} txp{tag} {SOURCE_OHMS}",
                f"Rtxn{tag} {legs[1]} txn{tag} {SOURCE_OHMS}",
                f"Ctxp{tag} txp{tag} 0 {PAD_CAP}",
                f"Ctxn{tag} txn{tag} 0 {PAD_CAP}",
                f"Xch{tag} txp{tag} txn{tag} lp{tag} ln{tag} board_channel",
            ]
            lines += front_end_lines(tag, cells[seed][1], "0", (f"lp{tag}", f"ln{tag}"))
        names += [f"fe{seed}{kind}" for kind in "csd"]
    lines += [".options rshunt=1e9 klu", ".control", "op"]
    lines += [f"let {name} = v(sp{name[2:]})-v(sn{name[2:]})" for name in names]
    lines += [f"print {name}" for name in names]
    lines.append(".endc")
    return lines


def front_end_levels(text, seeds):
    """{seed: (cal high, long-run ones, long-run zeros)} in volts from the levels deck's log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^fe(\d+)([csd]) = (\S+)$", line.strip())
        if match:
            key = (int(match.group(1)), match.group(2))
            if key in found:
                raise ValueError(f"fe{key[0]}{key[1]} printed twice")
            found[key] = float(match.group(3))
    levels = {}
    for seed in seeds:
        missing = [kind for kind in "csd" if (seed, kind) not in found]
        if missing:
            raise ValueError(f"no front-end level {', '.join(missing)} for seed {seed}")
        cal, ones, zeros = (found[(seed, kind)] for kind in "csd")
        if not ones > cal > zeros:
            raise ValueError(f"seed {seed}: the levels {ones:.4f}, {cal:.4f}, {zeros:.4f} V are not in order")
        levels[seed] = (cal, ones, zeros)
    return levels


def edge(slicer):
    """Rising clock edge of a slicer's first counted decision."""
    return FIRST_EDGE + WARMUP * PERIOD + (0.0 if slicer in EVEN else PERIOD / 2)


def search_lines(tag, slicer, search):
    """Input of one slicer: the front end's output plus the centre and the search track.

    The track moves while the slicer's clock is below a tenth of vdd, by a
    step that halves every cycle: down after a decision 1, read from the SR
    latch, and up after a 0. The input pair is off while the track moves, so
    the slicer samples the value read at mid-cycle. The series sources pass
    the slicer's kickback on to the front end.
    """
    clock = f"ck{tag}" if slicer in EVEN else f"ckb{tag}"
    track = f"tr{slicer}{tag}"
    start = edge(slicer) + PERIOD / 4
    step = (f"{TRACK_CAP:.3g}*{search.step:.6g}*pow(0.5,floor((time-{start:.6g})/{PERIOD:.6g}))"
            f"/{PERIOD / 2:.6g}*(time>{start:.6g})")
    low = f"(0.5-0.5*tanh((v({clock})-0.1*{{vdd}})/0.01))"
    direction = f"tanh((0.5*{{vdd}}-v(q{slicer}{tag}))/0.03)"
    lines = [f"C{track} {track} 0 {TRACK_CAP:.3g}"]
    if search.step > 0:
        lines.append(f"B{track} 0 {track} I={step}*{low}*{direction}")
    lines += [
        f"Bi{slicer}p{tag} i{slicer}p{tag} sp{tag} V=0.5*({search.center:.6g}+v({track}))",
        f"Bi{slicer}n{tag} i{slicer}n{tag} sn{tag} V=-0.5*({search.center:.6g}+v({track}))",
    ]
    return lines, clock


def group_lines(tag, names, searches):
    """A front end with cal high behind an idle far end, loaded by the four slicers.

    An idle far end holds both pads at its common mode, so the channel would
    carry only DC and is left out.
    """
    lines = front_end_lines(tag, names, "vdd", ("idle", "idle"))
    lines += clock_source(f"ck{tag}", f"ck{tag}", PERIOD, FIRST_EDGE - CLOCK_EDGE / 2)
    lines += clock_source(f"ckb{tag}", f"ckb{tag}", PERIOD, FIRST_EDGE + PERIOD / 2 - CLOCK_EDGE / 2)
    vectors = []
    clocks = {}
    for slicer in SLICERS:
        inputs, clocks[slicer] = search_lines(tag, slicer, searches[slicer])
        lines += inputs
        vectors += [f"v(tr{slicer}{tag})", f"v(q{slicer}{tag})"]
    lines += dfe_lines(tag, names, clocks, {slicer: (search.trim, search.thr) for slicer, search in searches.items()})
    return lines, vectors


def search_stop(groups):
    decisions = max(search.decisions for _, _, searches in groups for search in searches.values())
    return edge("oh") + decisions * PERIOD


def search_deck(corner, cells, groups, step, output):
    """Searches of several seeds in one deck, from an operating point with both clocks low.

    cells is {seed: (subcircuit text, names)}, groups a list of
    (seed, label, {slicer: Search}).
    """
    tstop = search_stop(groups)
    lines = deck_start(corner, f"mismatch searches, seeds {min(cells)} to {max(cells)}", cells)
    lines.append(f"Vidle idle 0 {TX_CM}")
    vectors = []
    for seed, label, searches in groups:
        group, saved = group_lines(f"{seed}{label}", cells[seed][1], searches)
        lines += group
        vectors += saved
    lines += [
        f".save {' '.join(vectors)}",
        ".options reltol=1e-3 rshunt=1e9 klu",
        f".tran {step:.3g} {tstop:.6g} 0 {step:.3g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
    ]
    return lines, tstop


# SEARCH RESULTS

def decisions(table, tag, slicer, search, vdd):
    """Inputs the slicer saw and its decisions, one a cycle."""
    t = table["time"]
    edges = edge(slicer) + PERIOD * np.arange(search.decisions)
    track = sample(t, table[f"v(tr{slicer}{tag})"], edges + PERIOD / 4)
    latch = sample(t, table[f"v(q{slicer}{tag})"], edges + PERIOD - DECISION_LEAD)
    if np.any(np.abs(latch - vdd / 2) < 0.3 * vdd):
        raise ValueError(f"slicer {slicer} of {tag}: the SR latch sits between the rails")
    return search.center + track, latch > vdd / 2


class OutOfRange(ValueError):
    pass


def bracket(inputs, ones):
    """Threshold between the highest input decided 0 and the lowest decided 1.

    Returns (threshold, half width). A search whose decisions all agree
    raises OutOfRange; one whose bounds cross raises ValueError.
    """
    inputs = np.asarray(inputs, float)
    ones = np.asarray(ones, bool)
    if inputs.shape != ones.shape or inputs.size == 0:
        raise ValueError("inputs and decisions differ in length")
    if ones.all() or not ones.any():
        side = "above" if ones.all() else "below"
        raise OutOfRange(f"every input lay {side} the threshold")
    low = inputs[~ones].max()
    high = inputs[ones].min()
    if low >= high:
        raise ValueError(f"decision 0 at {1e3 * low:.3f} mV lies above decision 1 at {1e3 * high:.3f} mV")
    return (low + high) / 2, (high - low) / 2


def run_decks(corner, cells, groups, name, step=TIME_STEP):
    """Runs the groups in decks of BATCH seeds, WORKERS at a time; returns {(seed, label): table}."""
    seeds = sorted({seed for seed, _, _ in groups})
    batches = [seeds[i:i + BATCH] for i in range(0, len(seeds), BATCH)]

    def run(index):
        chosen = [group for group in groups if group[0] in batches[index]]
        deck = f"{name}{index}"
        lines, tstop = search_deck(corner, {seed: cells[seed] for seed in batches[index]}, chosen, step,
                                   f"{deck}.txt")
        return simulate(corner, deck, lines, f"{deck}.txt", tstop)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        tables = list(pool.map(run, range(len(batches))))
    result = {}
    for index, table in enumerate(tables):
        for seed, label, _ in groups:
            if seed in batches[index]:
                result[(seed, label)] = table
    return result


def simulate(corner, name, lines, output, tstop=None):
    """Runs a deck in the corner's folder; returns its wrdata table, or its log text when output is None."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    # a singular matrix that gmin stepping resolves is reported as a warning line
    lowered = "\n".join(line for line in text.lower().splitlines() if not line.startswith("warning"))
    bad = [word for word in ("error", "aborted", "timestep too small", "singular matrix", "no convergence",
                             "fatal", "unknown subckt", "could not find") if word in lowered]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck.name} failed (exit {result.returncode}, {bad}); see {log}")
    if output is None:
        return text
    table = read_wrdata(corner.folder / output)
    # ngspice can end a transient early with exit 0
    if table["time"][-1] < tstop * (1 - 1e-6):
        raise SimulationError(f"{deck.name} stopped at {table['time'][-1]:.4g} s of {tstop:.4g} s; see {log}")
    return table


def thresholds(corner, cells, groups, name):
    """Threshold of every search, relative to the front end's output, in volts.

    A search that ran out of its range is run again from its old centre with
    the wide step. Returns {(seed, label, slicer): (threshold, half width)}.
    """
    tables = run_decks(corner, cells, groups, name)
    found = {}
    again = []
    for seed, label, searches in groups:
        retry = {}
        for slicer, search in searches.items():
            inputs, ones = decisions(tables[(seed, label)], f"{seed}{label}", slicer, search, corner.vdd)
            try:
                found[(seed, label, slicer)] = bracket(inputs, ones)
            except OutOfRange:
                if search.step == 0:
                    raise
                retry[slicer] = True
        if retry:
            wide = {slicer: replace(search, step=WIDE_STEP, decisions=WIDE_DECISIONS) if slicer in retry
                    else search for slicer, search in searches.items()}
            again.append((seed, label, wide))
    if again:
        tables = run_decks(corner, cells, again, f"{name}_wide")
        for seed, label, searches in again:
            for slicer, search in searches.items():
                if search.step == WIDE_STEP:
                    inputs, ones = decisions(tables[(seed, label)], f"{seed}{label}", slicer, search, corner.vdd)
                    found[(seed, label, slicer)] = bracket(inputs, ones)
    return found


def reach_decisions(corner, cells, groups, name):
    """Decisions of the held inputs: {(seed, label, slicer): decisions} for every search of step zero."""
    tables = run_decks(corner, cells, groups, name)
    found = {}
    for seed, label, searches in groups:
        for slicer, search in searches.items():
            if search.step == 0 and search.thr != 0:
                _, ones = decisions(tables[(seed, label)], f"{seed}{label}", slicer, search, corner.vdd)
                found[(seed, label, slicer)] = ones
    return found


# TRIM TABLES AND CALIBRATION

def trim_table(levels):
    """(code, volts) points of one slicer's trim transfer, from its thresholds at TABLE_TRIMS.

    The sign-magnitude DAC is taken as linear on each side of code 0, so the
    table is exactly the measured points. Codes between them are interpolated
    by the calibration and the final search shows what that missed.
    """
    table = [(code, levels[code]) for code in TABLE_TRIMS]
    return table


def threshold_at(table, code):
    codes = [c for c, _ in table]
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"trim code {code} lies outside the table")
    return float(np.interp(code, codes, [v for _, v in table]))


def tables_text(tables):
    """The calibration bench's input: one line a seed and slicer, 'seed index points code mV ...'."""
    lines = []
    for seed in sorted(tables):
        for index, slicer in enumerate(SLICERS):
            points = tables[seed][slicer]
            values = " ".join(f"{code} {1e3 * volts:.4f}" for code, volts in points)
            lines.append(f"{seed} {index} {len(points)} {values}")
    return "\n".join(lines) + "\n"


def parse_calibration(text, seeds):
    """{seed: (state, cause, named slicer, {slicer: trim})} from the calibration bench's result lines.

    The status word is rx_regs' STATUS: state in bits 2:0, done 4, fail 5,
    cause 10:8 and the named slicer 13:12.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RESULT.match(line)
        if not match:
            raise ValueError(f"garbled calibration line {line!r}")
        seed = int(match.group(1))
        status = int(match.group(2), 16)
        trims = [int(match.group(i)) for i in range(3, 7)]
        state, fail, cause, slicer = status & 7, (status >> 5) & 1, (status >> 8) & 7, (status >> 12) & 3
        if seed in found:
            raise ValueError(f"seed {seed} calibrated twice")
        if any(abs(trim) > TRIM_FULL for trim in trims):
            raise ValueError(f"seed {seed}: a trim code lies beyond +-{TRIM_FULL}")
        if state not in (LOCK_STATE, FAIL_STATE):
            raise ValueError(f"seed {seed}: calibration ended in state {state}")
        if fail != (state == FAIL_STATE) or fail != (cause != 0):
            raise ValueError(f"seed {seed}: state {state}, fail {fail} and cause {cause} disagree")
        found[seed] = (state, cause, SLICERS[slicer], dict(zip(SLICERS, trims)))
    missing = [seed for seed in seeds if seed not in found]
    extra = [seed for seed in found if seed not in seeds]
    if missing or extra:
        raise ValueError(f"calibration results missing for seeds {missing}, unexpected for {extra}")
    return found


CAL_SOURCES = ("rtl/*.sv", "benches/common/rx_bench_pkg.sv", "benches/mismatch/tb_mismatch.sv")


def calibrate(corner, tables):
    """rx_logic's offset calibration on slicers that follow the trim tables, under Verilator."""
    tool = shutil.which("verilator")
    if tool is None:
        raise SimulationError("verilator is not installed")
    sources = []
    for pattern in CAL_SOURCES:
        found = sorted(ROOT.glob(pattern))
        if not found:
            raise SimulationError(f"no calibration source matches {pattern}")
        sources += [str(path) for path in found]
    folder = corner.folder / "verilator"
    command = [tool, "--binary", "--timing", "-Wall", "-j", "1", "--top-module", "tb_mismatch",
               "--Mdir", str(folder), "-o", "tb_mismatch"] + sources
    log = corner.folder / "verilator.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT)
    binary = folder / "tb_mismatch"
    if result.returncode != 0 or not binary.is_file():
        raise SimulationError(f"the calibration build failed (exit {result.returncode}); see {log}")
    path = corner.folder / "trim_tables.txt"
    path.write_text(tables_text(tables))
    output = corner.folder / "calibration.txt"
    result = subprocess.run([str(binary), f"+tables={path}", f"+result={output}", f"+noise_mv={NOISE_MV}"],
                            cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / "calibration.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise SimulationError(f"the calibration run failed (exit {result.returncode}); see calibration.log")
    return parse_calibration(output.read_text(), sorted(tables))


# FIGURES

def figures(before, table_points, final, reach, calibration):
    """The bench's figures in mV and counts.

    before: {(seed, slicer): volts} at trim 0; table_points: {(seed, slicer):
    {code: volts}}; final: {(seed, slicer): volts} at the chosen trim; reach:
    {(seed, slicer): bool} for the H slicers; calibration as parse_calibration.
    The offset sigma is the root mean square about zero, so a common offset
    counts too. A failed calibration names one slicer, so cal_failures
    counts seeds and slicers alike.
    """
    keys = sorted(before)
    if not keys or sorted(final) != keys or sorted(table_points) != keys:
        raise ValueError("the measurements do not cover the same slicers")
    offset = max(abs(final[key]) for key in keys)
    sigma = float(np.sqrt(np.mean([before[key] ** 2 for key in keys])))
    if sigma <= 0:
        raise ValueError("the offsets before trim are all zero")
    reaches = [min(points[TRIM_FULL] - points[0], points[0] - points[-TRIM_FULL])
               for points in (table_points[key] for key in keys)]
    seeds = sorted({seed for seed, _ in keys})
    failures = sum(1 for seed in seeds if calibration[seed][1] != 0)
    expected = sorted((seed, slicer) for seed in seeds for slicer in HIGH)
    if sorted(reach) != expected:
        raise ValueError("the reach tests do not cover every H slicer")
    return {
        "offset_mv": 1e3 * offset,
        "seeds": len(seeds),
        "offset_sigma_mv": 1e3 * sigma,
        "trim_range_sigma": min(reaches) / sigma,
        "trim_reach_mv": 1e3 * min(reaches),
        "cal_failures": failures,
        "reach_failures": sum(1 for key in expected if not reach[key]),
    }


def main():
    corner = Corner.from_environ("mismatch")
    sigma_vt = environ_number("SIGNOFF_SIGMA_VT_MV") * 1e-3
    netlist = corner.netlist.read_text()
    cells = {seed: drawn_cells(netlist, seed, sigma_vt) for seed in SEEDS}

    # front-end levels
    text = simulate(corner, "levels", levels_deck(corner, cells), None)
    levels = front_end_levels(text, SEEDS)

    # trim transfer at three codes
    labels = {"m": -TRIM_FULL, "z": 0, "p": TRIM_FULL}
    groups = [(seed, label, {slicer: Search(code, 0, TABLE_CENTER * np.sign(code), TABLE_STEP, TABLE_DECISIONS)
                             for slicer in SLICERS}) for seed in SEEDS for label, code in labels.items()]
    found = thresholds(corner, cells, groups, "table")
    points = {(seed, slicer): {code: found[(seed, label, slicer)][0] for label, code in labels.items()}
              for seed in SEEDS for slicer in SLICERS}
    tables = {seed: {slicer: trim_table(points[(seed, slicer)]) for slicer in SLICERS} for seed in SEEDS}

    # calibration by the logic
    calibration = calibrate(corner, tables)

    # offset at the chosen codes, searched about the table's value there
    groups = []
    for seed in SEEDS:
        trims = calibration[seed][3]
        groups.append((seed, "f", {slicer: Search(trims[slicer], 0, threshold_at(tables[seed][slicer], trims[slicer]),
                                                  FINAL_STEP, FINAL_DECISIONS) for slicer in SLICERS}))
    found = thresholds(corner, cells, groups, "final")
    final = {(seed, slicer): found[(seed, "f", slicer)][0] for seed in SEEDS for slicer in SLICERS}

    # thr reach of the H slicers at the chosen trim
    # The class levels are the front end's DC output after long runs of ones
    # (s) and of zeros (d). The real d level, after a single 0, lies inside the
    # long-run zero level by about 2 h1, so the test of d is the harder one.
    groups = []
    for seed in SEEDS:
        trims = calibration[seed][3]
        cal, ones, zeros = levels[seed]
        for label, thr, level in (("s", THR_FULL, ones), ("d", -THR_FULL, zeros)):
            groups.append((seed, label, {
                slicer: Search(trims[slicer], thr, level - cal, 0.0, REACH_DECISIONS) if slicer in HIGH
                else Search(trims[slicer], 0, final[(seed, slicer)], 0.0, REACH_DECISIONS) for slicer in SLICERS}))
    held = reach_decisions(corner, cells, groups, "reach")
    reach = {(seed, slicer): bool(not held[(seed, "s", slicer)].any() and held[(seed, "d", slicer)].all())
             for seed in SEEDS for slicer in HIGH}

    before = {key: values[0] for key, values in points.items()}
    result = figures(before, points, final, reach, calibration)
    (corner.folder / "slicers.txt").write_text(detail_text(points, final, calibration, reach))
    report(result, calibration, final)
    return 0


def environ_number(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"mismatch: {name} is not set; run it through signoff")
    try:
        return float(value)
    except ValueError:
        raise SystemExit(f"mismatch: {name} = {value!r} is not a number") from None


def detail_text(points, final, calibration, reach):
    lines = ["# seed slicer thr_mv_trim_m31 thr_mv_trim_0 thr_mv_trim_31 trim offset_mv reach cause"]
    for seed, slicer in sorted(points):
        table = points[(seed, slicer)]
        lines.append(f"{seed} {slicer} {1e3 * table[-TRIM_FULL]:.3f} {1e3 * table[0]:.3f} "
                     f"{1e3 * table[TRIM_FULL]:.3f} {calibration[seed][3][slicer]} "
                     f"{1e3 * final[(seed, slicer)]:.3f} {int(reach.get((seed, slicer), True))} "
                     f"{calibration[seed][1]}")
    return "\n".join(lines) + "\n"


def report(result, calibration, final):
    for name in ("offset_mv", "seeds", "offset_sigma_mv", "trim_range_sigma", "trim_reach_mv", "cal_failures",
                 "reach_failures"):
        value = result[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for seed in sorted(calibration):
        worst = max(abs(final[(seed, slicer)]) for slicer in SLICERS)
        print(f"seed_{seed}_offset_mv = {1e3 * worst:.3f}")
        if calibration[seed][1]:
            print(f"seed_{seed}_cal_cause = {calibration[seed][1]}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
