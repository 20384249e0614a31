import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from agrrx.blocks import slicer_wire
from agrrx.mismatch import (device_draw, device_fins, offset_variances, predicted_sigma, renamed, subcircuit,
                            with_one_offset, with_threshold_offsets)
from agrrx.modelbench import NOISE_MV
from agrrx.spice import (CHANNEL, CLOCK_EDGE, PAD_CAP, ROOT, SLICERS, SOURCE_OHMS, TX_CM, TX_SWING, UI, Corner,
                         SimulationError, boost_bits, clock_source, log_failures, slicer_codes, tie)
from agrrx.waves import read_wrdata, sample

SEEDS = tuple(range(1000, 1016))
WORKERS = 2

# Every device of these blocks draws its own threshold offset for each seed.
# The SR latches behind the slicers are not drawn: they act only after the
# StrongARM has regenerated to the rails, so their offsets move no threshold,
# and the search only reads their state. The clock path, muxes and demux are
# not simulated; the bench drives CLK and CLKB.
DRAWN = ("termination", "bias", "ctle", "gain", "slicer_ref", "slicer")
STAGES = ("ctle", "gain")  # front-end stages whose tail currents are reported
EVEN = ("eh", "el")       # sample on CLK, the odd slicers on CLKB
HIGH = ("eh", "oh")       # the slicers that training places at the class levels
BOOST = 7                 # the lane's boost; the boost capacitors carry no current at DC

PERIOD = 2 * UI
FIRST_EDGE = 50e-12       # first rising edge of CLK, after the operating point
# The decisions of the first WARMUP cycles after the operating point are
# not used. One cycle is too few for the 7-bit trim: held at 0.76 mV, seed
# 1010's oh slicer at trim 19 decided 1 in its first cycle and 0 in every
# later one, while gp - gn settled by 2.3 mV, and four of 64 slicers were
# left with 4 to 7 mV after trim (tt_0p700v_25c, schematic). With two
# cycles every final search lay within 2 mV of the calibration's threshold.
WARMUP = 2
DECISION_LEAD = 10e-12    # the SR latch is read this long before the next rising edge
TRACK_CAP = 1e-12

# TIME STEP
# The kit's OSDI model gives ngspice no truncation error, so the step is the
# maximum step throughout. Every deck holds one front end with its four
# slicers: eight in one deck cost 1.6 times as much a front end and time
# point, because every point iterates until the whole deck converges. The
# clocks are B sources, which set no breakpoints, so the period holds a whole
# number of steps and every clock edge meets the same grid phase. At 2 ps
# (62.5 a period) the edges fell on two phases in turn, and a slicer's
# threshold alternated between them like a hysteresis.
TIME_STEP = PERIOD / 64

# SEARCHES
# A halving search halves its step every cycle, so it reaches about 1.6
# first steps either side of its centre and brackets the threshold within
# 0.8 of its last step.
ZERO_SEARCH = (72e-3, 6)  # trim 0 about the front end's output
END_SEARCH = (20e-3, 4)   # trim +-63 about the trim-0 threshold plus the nominal slicer's reach
CODE_SEARCH = (8e-3, 4)   # other codes about their interpolated threshold
WIDE_STEP = 160e-3        # a search that ran out of its range is repeated this wide
CROSSED = 0.5e-3          # bounds that cross by this much still give a threshold
WIDE_DECISIONS = 10
# A held input is judged on its second decision. Judged on the first, two H
# slicers missed the long-run levels at tt_0p700v_25c while the thr gate
# lines had 50 fF and the top codes still crept outwards after the
# operating point.
REACH_DECISIONS = 2
THR_FULL = 127
TRIM_FULL = 63

# OFFSET AFTER TRIM
# Near its threshold a slicer's decisions at the calibration's step are not
# always monotone in the input: ramps of 0.25 mV a cycle at 1.95 ps crossed
# back and forth over up to 1 mV, where ramps at 1 ps and 0.5 ps crossed
# once and agreed within one ramp step at 32 chosen codes (seeds 1000 to
# 1007, tt_0p700v_25c). The offset after trim is therefore searched at 1 ps.
FINAL_SEARCH = (3e-3, 5)  # chosen code about its calibration threshold
FINAL_TIME_STEP = 1e-12

# TRIM REACH
# Only the least reach is a figure, so code 0 and the ends are searched
# again like the offset after trim only on the sides that can still be the
# least: those whose coarse reach, less its brackets and twice
# STEP_ALLOWANCE, lies below the least reach known. The lowest of them go
# first, a few at a time, so that a low fine reach settles the rest.
# STEP_ALLOWANCE covers the move of one threshold between the two time
# steps (at most 1.0 mV from 1.95 ps to 0.5 ps and 0.25 mV from 1 ps to
# 0.5 ps at 32 chosen codes of the 6-bit trim). With two warm-up cycles the
# fine reach of five sides lay 0.9 mV below to 1.5 mV above the coarse one
# (tt_0p700v_25c, schematic). A fine reach outside its coarse interval
# doubles the allowance.
STEP_ALLOWANCE = 1.25e-3

# SENSITIVITIES
# The offset sigma is predicted from each drawn device's sensitivity, found
# on nominal copies with that device alone shifted by PROBE_SIGMAS of its
# own sigma. A shifted slicer is searched in one slot and read against the
# nominal slicer in the same slot. The front end and the DAC reference meet
# the slicers only at the input pair and at dacref, so their devices are
# probed at the operating point: a threshold moves by minus the change of
# the front end's differential output, plus the slicer's responses to the
# common mode and to dacref times their changes. Each response is searched
# once. The probed front ends carry no slicers, whose inputs would take
# about 1% of a differential change.
PROBE_SIGMAS = 3
PROBE_SEARCH = (20e-3, 7)
FRONT_END = ("termination", "bias", "ctle", "gain")
SHOWN = 5                 # contributors printed

# CODE COVERAGE
# The logic must see the transistors' decision at every code it visits, so
# the tables are refined until it does. A code between two measured codes is
# left to the table only when no measured step of the transfer falls by more
# than FALL_TOLERANCE and both neighbours lie beyond COVER_MARGIN on the same
# side of the cal level. The code's own threshold then lies on that side
# too, unless the trim steps down there by more than COVER_MARGIN. At 2.5
# noise sigmas over 97% of the decisions agree, so the logic's window (a
# majority, or a density under 10% or over 90% at the ends) comes out the
# same for the table's value and the transistors'. Every other visited code
# is measured and the logic is run again. The tolerance covers the brackets
# and the calibration step's error, which made neighbouring codes look
# reversed by up to 1.2 mV.
COVER_MARGIN = 2.5e-3
FALL_TOLERANCE = 2e-3
CAL_ROUNDS = 8

RESULT = re.compile(r"^seed (\d+) status ([0-9a-f]{8}) trim (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")
VISIT = re.compile(r"^visit (\d+) ([0-3])((?: -?\d+)*)$")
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

    Returns (subcircuit text, {role: subcircuit name}). Each device's draw
    is keyed by the seed, its block's role (slicer_eh, bias, ...) and its
    own name.
    """
    texts = []
    names = {}
    for cell in DRAWN:
        roles = [f"slicer_{name}" for name in SLICERS] if cell == "slicer" else [cell]
        source = subcircuit(netlist, cell)
        for role in roles:
            names[role] = f"{role}_m{seed}"
            texts.append(with_threshold_offsets(renamed(source, names[role]), seed, role, sigma_vt))
    return "\n".join(texts), names


# SENSITIVITIES

@dataclass(frozen=True)
class Probe:
    """One drawn device shifted alone on a nominal copy of its block."""
    cell: str
    device: str
    fins: int
    shift: float          # volts added to the device's threshold


def probe_list(netlist, sigma_vt):
    """A probe for every drawn device, PROBE_SIGMAS of its own sigma."""
    found = []
    for cell in DRAWN:
        for device, count in device_fins(subcircuit(netlist, cell)).items():
            found.append(Probe(cell, device, count, PROBE_SIGMAS * sigma_vt / np.sqrt(count)))
    return found


def nominal_cells(netlist):
    """Copies of every drawn block without offsets: (subcircuit text, {role: subcircuit name})."""
    texts = [renamed(subcircuit(netlist, cell), f"{cell}_nom") for cell in DRAWN]
    names = {cell: f"{cell}_nom" for cell in DRAWN if cell != "slicer"}
    names.update({f"slicer_{slicer}": "slicer_nom" for slicer in SLICERS})
    return "\n".join(texts), names


def probe_cell(netlist, probe, index):
    """(subcircuit text, name) of a block whose only offset is the probe's."""
    name = f"{probe.cell}_p{index}"
    shifted = with_one_offset(subcircuit(netlist, probe.cell), probe.cell, probe.device, probe.shift)
    return renamed(shifted, name), name


def probe_levels_deck(corner, netlist, probes):
    """Operating point of a nominal front end and DAC reference and of one copy per front-end or reference probe.

    Each front end has cal high behind an idle far end, as in the search
    decks. The log prints vd (differential output), vc (common mode) and
    vr (dacref) under each tag: pn for the nominal copies, p{index} for a
    probe.
    """
    text, names = nominal_cells(netlist)
    lines = ["* front ends and DAC references with one device shifted", f".include {corner.header}",
             f".include {corner.netlist}", text, "Vdd vdd 0 {vdd}", f"Vidle idle 0 {TX_CM}"]
    lines += front_end_lines("pn", names, "vdd", ("idle", "idle"))
    lines.append(f"Xrefpn dacrefpn vdd 0 {names['slicer_ref']}")
    tags = ["pn"]
    for index, probe in enumerate(probes):
        if probe.cell == "slicer":
            continue
        cell_text, name = probe_cell(netlist, probe, index)
        lines.append(cell_text)
        tag = f"p{index}"
        if probe.cell == "slicer_ref":
            lines.append(f"Xref{tag} dacref{tag} vdd 0 {name}")
        else:
            lines += front_end_lines(tag, {**names, probe.cell: name}, "vdd", ("idle", "idle"))
        tags.append(tag)
    lines += [".options rshunt=1e9 klu", ".control", "op"]
    for tag in tags:
        probe = None if tag == "pn" else probes[int(tag[1:])]
        if probe is None or probe.cell != "slicer_ref":
            lines += [f"let vd{tag} = v(sp{tag})-v(sn{tag})", f"let vc{tag} = (v(sp{tag})+v(sn{tag}))/2",
                      f"print vd{tag}", f"print vc{tag}"]
        if probe is None or probe.cell == "slicer_ref":
            lines += [f"let vr{tag} = v(dacref{tag})", f"print vr{tag}"]
    lines.append(".endc")
    return lines


def printed_values(text, names):
    """{name: value} of ngspice print lines 'name = value'; every name exactly once."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2 or parts[0].strip() not in wanted:
            continue
        name = parts[0].strip()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            found[name] = float(parts[1])
        except ValueError:
            raise ValueError(f"garbled value in {line.strip()!r}") from None
        if not np.isfinite(found[name]):
            raise ValueError(f"{name} is not a number")
    missing = sorted(wanted - set(found))
    if missing:
        raise ValueError(f"not printed: {', '.join(missing[:5])}")
    return found


def level_names(probes):
    """Names that probe_levels_deck prints."""
    names = ["vdpn", "vcpn", "vrpn"]
    for index, probe in enumerate(probes):
        if probe.cell == "slicer_ref":
            names.append(f"vrp{index}")
        elif probe.cell in FRONT_END:
            names += [f"vdp{index}", f"vcp{index}"]
    return names


def response_probes(probes, levels):
    """Indices of the reference probe that moves dacref most and the front-end probe that moves the common mode most.

    The slicer's response to dacref and to the common mode is searched with
    these two copies. A common-mode probe that also moves the differential
    output gives a less certain response, so that move counts against it.
    """
    moves = {index: abs(levels[f"vrp{index}"] - levels["vrpn"])
             for index, probe in enumerate(probes) if probe.cell == "slicer_ref"}
    commons = {index: abs(levels[f"vcp{index}"] - levels["vcpn"]) - abs(levels[f"vdp{index}"] - levels["vdpn"])
               for index, probe in enumerate(probes) if probe.cell in FRONT_END}
    if not moves or not commons:
        raise ValueError("the probes hold no DAC reference or no front-end device")
    return max(moves, key=moves.get), max(commons, key=commons.get)


def probe_groups(netlist, probes, levels):
    """Cells, search groups and slots of the transient probes.

    Returns ({key: (subcircuit text, names)}, [(key, "p", {slicer:
    Search})], {probe index: (key, slicer)}). Group nom holds four nominal
    slicers at trim 0 and end the nominal slicer at trim -TRIM_FULL (eh, oh)
    and +TRIM_FULL (el, ol); ref and cm share one shifted DAC reference or
    front end among four nominal slicers; s0, s1, ... hold one shifted
    slicer a slot.
    """
    text, names = nominal_cells(netlist)
    ref_index, cm_index = response_probes(probes, levels)
    search = Search(0, 0, 0.0, *PROBE_SEARCH)
    nominal = {slicer: search for slicer in SLICERS}
    ends = {slicer: Search(TRIM_FULL if slicer in ("el", "ol") else -TRIM_FULL, 0, 0.0, WIDE_STEP, WIDE_DECISIONS)
            for slicer in SLICERS}
    cells = {"nom": (text, names), "end": (text, names)}
    groups = [("nom", "p", nominal), ("end", "p", ends)]
    for key, index in (("ref", ref_index), ("cm", cm_index)):
        cell_text, name = probe_cell(netlist, probes[index], index)
        cells[key] = (text + "\n" + cell_text, {**names, probes[index].cell: name})
        groups.append((key, "p", nominal))
    slots = {}
    shifted = [index for index, probe in enumerate(probes) if probe.cell == "slicer"]
    for start in range(0, len(shifted), len(SLICERS)):
        key = f"s{start // len(SLICERS)}"
        texts, own = [text], dict(names)
        for slicer, index in zip(SLICERS, shifted[start:start + len(SLICERS)]):
            cell_text, name = probe_cell(netlist, probes[index], index)
            texts.append(cell_text)
            own[f"slicer_{slicer}"] = name
            slots[index] = (key, slicer)
        cells[key] = ("\n".join(texts), own)
        groups.append((key, "p", nominal))
    return cells, groups, slots


def sensitivities(probes, levels, found, slots, responses):
    """{probe index: volts of threshold per volt of the device's threshold}, and the slicer's responses.

    levels is printed_values() of probe_levels_deck, found {key: {slicer:
    threshold}} of the transient probes, slots as probe_groups() gives
    them and responses the (reference, common-mode) probe indices. A slicer
    probe is read against the nominal slicer in its slot. A front-end probe
    moves the threshold by minus its differential output change plus the
    common-mode response times its common-mode change, and a reference probe
    by the dacref response times its dacref change. Returns (sensitivities,
    {"dacref": V/V, "common_mode": V/V}).
    """
    nominal = found["nom"]

    def moved(key):
        return float(np.mean([found[key][slicer] - nominal[slicer] for slicer in SLICERS]))

    ref_index, cm_index = responses
    dacref = levels[f"vrp{ref_index}"] - levels["vrpn"]
    common = levels[f"vcp{cm_index}"] - levels["vcpn"]
    if abs(dacref) < 1e-6 or abs(common) < 1e-6:
        raise ValueError("a response probe moved dacref or the common mode by less than 1 uV")
    gains = {"dacref": moved("ref") / dacref,
             "common_mode": (moved("cm") + levels[f"vdp{cm_index}"] - levels["vdpn"]) / common}
    result = {}
    for index, probe in enumerate(probes):
        if probe.cell == "slicer":
            key, slicer = slots[index]
            delta = found[key][slicer] - nominal[slicer]
        elif probe.cell == "slicer_ref":
            delta = gains["dacref"] * (levels[f"vrp{index}"] - levels["vrpn"])
        elif probe.cell in FRONT_END:
            delta = (-(levels[f"vdp{index}"] - levels["vdpn"])
                     + gains["common_mode"] * (levels[f"vcp{index}"] - levels["vcpn"]))
        else:
            raise ValueError(f"no probe path for block {probe.cell}")
        result[index] = delta / probe.shift
    return result, gains


def contributions(probes, slopes, sigma_vt):
    """[(probe, sensitivity, variance)] in falling order of variance, and the predicted sigma in volts."""
    keys = {index: f"{probe.cell}.{probe.device}" for index, probe in enumerate(probes)}
    if len(set(keys.values())) != len(keys):
        raise ValueError("two probes name the same device")
    named = {keys[index]: slopes[index] for index in keys}
    fin_counts = {keys[index]: probes[index].fins for index in keys}
    variances = offset_variances(named, fin_counts, sigma_vt)
    rows = sorted(((probes[index], slopes[index], variances[keys[index]]) for index in keys),
                  key=lambda row: -row[2])
    return rows, predicted_sigma(named, fin_counts, sigma_vt)


def linear_offsets(probes, slopes, sigma_vt, keys, nominal):
    """{(seed, slicer): volts} at trim 0 from the sensitivities and each seed's own draws.

    nominal is {slicer: volts} of the nominal slicers. The bench compares
    this with the searched thresholds to show how much of the offset the
    sensitivities explain.
    """
    result = {}
    for seed, slicer in keys:
        total = nominal[slicer]
        for index, probe in enumerate(probes):
            role = f"slicer_{slicer}" if probe.cell == "slicer" else probe.cell
            total += slopes[index] * sigma_vt / np.sqrt(probe.fins) * device_draw(seed, role, probe.device)
        result[(seed, slicer)] = total
    return result


def nominal_figures(found):
    """Nominal slicer: largest threshold at trim 0 and reach below and above code 0, in volts."""
    zero, ends = found["nom"], found["end"]
    low = np.mean([zero[slicer] - ends[slicer] for slicer in ("eh", "oh")])
    high = np.mean([ends[slicer] - zero[slicer] for slicer in ("el", "ol")])
    if not (low > 0 and high > 0):
        raise ValueError(f"the nominal trim does not rise: reach {1e3 * low:.2f} and {1e3 * high:.2f} mV")
    return max(abs(value) for value in zero.values()), float(low), float(high)


def sensitivity_text(rows, sigma, gains):
    lines = [f"# predicted offset sigma {1e3 * sigma:.3f} mV; slicer response to dacref {gains['dacref']:.4g} V/V, "
             f"to the input common mode {gains['common_mode']:.4g} V/V",
             "# block device fins shift_mv sensitivity sigma_mv share_pct"]
    total = sigma ** 2
    for probe, slope, variance in rows:
        lines.append(f"{probe.cell} {probe.device} {probe.fins} {1e3 * probe.shift:.3f} {slope:.4f} "
                     f"{1e3 * np.sqrt(variance):.4f} {100 * variance / total:.3f}")
    return "\n".join(lines) + "\n"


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
            f"{slicer_codes(trim, thr)} dacref{tag} vdd 0 {names['slicer_' + slicer]}",
            f"Xr{slicer}{tag} o{slicer}n{tag} o{slicer}p{tag} q{slicer}{tag} qb{slicer}{tag} vdd 0 sr_latch",
        ]
    return lines


def front_end_lines(tag, names, cal, pads, meters=False):
    """Termination, bias, CTLE and gain stage; pads is (p, n) of the far end's open-circuit nodes.

    With meters, the CTLE and the gain stage take their supply through
    zero-volt sources vmctle{tag} and vmgain{tag}, whose currents are the
    stages' tail currents at DC.
    """
    ctle_vdd, gain_vdd = (f"vctle{tag}", f"vgain{tag}") if meters else ("vdd", "vdd")
    lines = [f"Vmctle{tag} vdd {ctle_vdd} 0", f"Vmgain{tag} vdd {gain_vdd} 0"] if meters else []
    return lines + [
        f"Rpp{tag} {pads[0]} padp{tag} {SOURCE_OHMS}",
        f"Rpn{tag} {pads[1]} padn{tag} {SOURCE_OHMS}",
        f"Cpp{tag} padp{tag} 0 {PAD_CAP}",
        f"Cpn{tag} padn{tag} 0 {PAD_CAP}",
        f"Xterm{tag} padp{tag} padn{tag} tp{tag} tn{tag} vcm{tag} {cal} vdd 0 {names['termination']}",
        f"Xbias{tag} nbias{tag} vdd 0 {names['bias']}",
        f"Xctle{tag} tp{tag} tn{tag} cp{tag} cn{tag} {tie(boost_bits(BOOST))} "
        f"nbias{tag} {ctle_vdd} 0 {names['ctle']}",
        f"Xgain{tag} cp{tag} cn{tag} sp{tag} sn{tag} nbias{tag} {gain_vdd} 0 {names['gain']}",
    ]


def deck_start(corner, title, cells):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [cells[seed][0] for seed in sorted(cells)]
    lines.append("Vdd vdd 0 {vdd}")
    return lines


def levels_deck(corner, cells):
    """Front ends at DC: cal high behind an idle far end, and cal low after long runs of ones and zeros.

    The long runs come through the board channel, so its DC loss is in the
    class levels. The cal-high front end also gives the slicer common mode
    and the tail currents.
    """
    lines = deck_start(corner, "front-end output with cal high and after long runs", cells)
    lines.append(f".include {ROOT / CHANNEL}")
    high, low = TX_CM + TX_SWING / 2, TX_CM - TX_SWING / 2
    lines += [f"Vidle idle 0 {TX_CM}", f"Vone one 0 {high}", f"Vzero zero 0 {low}"]
    names = []
    for seed in sorted(cells):
        lines += front_end_lines(f"{seed}c", cells[seed][1], "vdd", ("idle", "idle"), meters=True)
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
    for seed in sorted(cells):
        lines += [f"let cm{seed} = (v(sp{seed}c)+v(sn{seed}c))/2", f"print cm{seed}"]
        lines += [f"let tail{seed}{stage} = i(vm{stage}{seed}c)" for stage in STAGES]
        lines += [f"print tail{seed}{stage}" for stage in STAGES]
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


def front_end_bias(text, seeds):
    """{seed: (slicer common mode, {stage: tail current})} in volts and amperes from the levels deck's log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(cm|tail)(\d+)(ctle|gain)? = (\S+)$", line.strip())
        if match:
            key = (int(match.group(2)), match.group(3) or "cm")
            if key in found:
                raise ValueError(f"{match.group(1)}{match.group(2)}{match.group(3) or ''} printed twice")
            found[key] = float(match.group(4))
    result = {}
    for seed in seeds:
        missing = [name for name in ("cm",) + STAGES if (seed, name) not in found]
        if missing:
            raise ValueError(f"no {', '.join(missing)} for seed {seed}")
        tails = {stage: found[(seed, stage)] for stage in STAGES}
        if not all(current > 0 for current in tails.values()):
            raise ValueError(f"seed {seed}: tail currents {tails} are not all positive")
        result[seed] = (found[(seed, "cm")], tails)
    return result


def bias_figures(bias):
    """Spread over the seeds: relative sigma of each stage's tail current in percent, common-mode sigma in mV."""
    if len(bias) < 2:
        raise ValueError("the spread needs at least two seeds")
    figures = {}
    for stage in STAGES:
        currents = np.array([tails[stage] for _, tails in bias.values()])
        figures[f"{stage}_tail_sigma_pct"] = 100 * float(np.std(currents, ddof=1) / np.mean(currents))
    figures["tail_current_sigma_pct"] = max(figures[f"{stage}_tail_sigma_pct"] for stage in STAGES)
    common = np.array([cm for cm, _ in bias.values()])
    figures["slicer_cm_sigma_mv"] = 1e3 * float(np.std(common, ddof=1))
    return figures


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
    lines += slicer_wire(f"sp{tag}", f"sn{tag}")
    lines += clock_source(f"ck{tag}", f"ck{tag}", PERIOD, FIRST_EDGE - CLOCK_EDGE / 2, breakpoints=False)
    lines += clock_source(f"ckb{tag}", f"ckb{tag}", PERIOD, FIRST_EDGE + PERIOD / 2 - CLOCK_EDGE / 2,
                          breakpoints=False)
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
    """Searches of one or more front ends in one deck, from an operating point with both clocks low.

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
    raises OutOfRange. Near its threshold the StrongARM's decision does not
    always follow its input (one search at ff_0p735v_m40c decided 0 at
    0.18 mV above a decision 1), so bounds that cross by up to CROSSED give
    the middle of the crossing and half its width; bounds that cross
    further raise ValueError.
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
    if low - high > CROSSED:
        raise ValueError(f"decision 0 at {1e3 * low:.3f} mV lies above decision 1 at {1e3 * high:.3f} mV")
    return (low + high) / 2, abs(high - low) / 2


def run_decks(corner, cells, groups, name, step):
    """Runs every group in a deck of its own, WORKERS at a time; returns {(seed, label): table}."""
    def run(index):
        seed, label, searches = groups[index]
        deck = f"{name}{index}"
        lines, tstop = search_deck(corner, {seed: cells[seed]}, [groups[index]], step, f"{deck}.txt")
        return (seed, label), simulate(corner, deck, lines, f"{deck}.txt", tstop)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(run, range(len(groups))))


def simulate(corner, name, lines, output, tstop=None):
    """Runs a deck in the corner's folder; returns its wrdata table, or its log text when output is None."""
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = log_failures(text)
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck.name} failed (exit {result.returncode}, {bad}); see {log}")
    if output is None:
        return text
    table = read_wrdata(corner.folder / output)
    # ngspice can end a transient early with exit 0
    if table["time"][-1] < tstop * (1 - 1e-6):
        raise SimulationError(f"{deck.name} stopped at {table['time'][-1]:.4g} s of {tstop:.4g} s; see {log}")
    return table


def thresholds(corner, cells, groups, name, step):
    """Threshold of every search, relative to the front end's output, in volts.

    A search that ran out of its range is run again from its old centre with
    the wide step. Slicers held at a fixed input (step zero) only fill their
    group and give no threshold. Returns {(seed, label, slicer): (threshold,
    half width)}.
    """
    tables = run_decks(corner, cells, groups, name, step)
    found = {}
    again = []
    for seed, label, searches in groups:
        retry = {}
        for slicer, search in searches.items():
            if search.step == 0:
                continue
            inputs, ones = decisions(tables[(seed, label)], f"{seed}{label}", slicer, search, corner.vdd)
            try:
                found[(seed, label, slicer)] = bracket(inputs, ones)
            except OutOfRange:
                retry[slicer] = True
        if retry:
            wide = {slicer: replace(search, step=WIDE_STEP, decisions=WIDE_DECISIONS) if slicer in retry
                    else search for slicer, search in searches.items()}
            again.append((seed, label, wide))
    if again:
        tables = run_decks(corner, cells, again, f"{name}_wide", step)
        for seed, label, searches in again:
            for slicer, search in searches.items():
                if search.step == WIDE_STEP:
                    inputs, ones = decisions(tables[(seed, label)], f"{seed}{label}", slicer, search, corner.vdd)
                    found[(seed, label, slicer)] = bracket(inputs, ones)
    return found


def reach_decisions(corner, cells, groups, name):
    """Decisions of the held inputs: {(seed, label, slicer): decisions} for every search of step zero."""
    tables = run_decks(corner, cells, groups, name, TIME_STEP)
    found = {}
    for seed, label, searches in groups:
        for slicer, search in searches.items():
            if search.step == 0 and search.thr != 0:
                _, ones = decisions(tables[(seed, label)], f"{seed}{label}", slicer, search, corner.vdd)
                found[(seed, label, slicer)] = ones
    return found


# TRIM TABLES AND CALIBRATION

def trim_table(points):
    """(code, volts) points of one slicer's trim transfer, every measured code in rising order."""
    return sorted(points.items())


def threshold_at(table, code):
    codes = [c for c, _ in table]
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"trim code {code} lies outside the table")
    return float(np.interp(code, codes, [v for _, v in table]))


def rises(points, tolerance=FALL_TOLERANCE):
    """True when no measured threshold lies more than tolerance below that of a lower code."""
    values = [volts for _, volts in sorted(points.items())]
    return all(high > max(values[:index + 1]) - tolerance for index, high in enumerate(values[1:]))


def crossing(points):
    """The two adjacent codes about the table's crossing of the cal level, as the logic walks from code 0.

    Below the cal level the slicer decides mostly ones and the logic steps
    trim up, so a slicer below it at code 0 looks for the first code above,
    and one above it for the first code below.
    """
    table = trim_table(points)
    if points[0] < 0:
        codes = range(1, TRIM_FULL + 1)
        ahead = next((code for code in codes if threshold_at(table, code) > 0), TRIM_FULL)
        return ahead - 1, ahead
    codes = range(-1, -TRIM_FULL - 1, -1)
    ahead = next((code for code in codes if threshold_at(table, code) < 0), -TRIM_FULL)
    return ahead, ahead + 1


def uncovered(points, visited, margin=COVER_MARGIN):
    """The codes to measure next, so that the measured points settle every visited code.

    A gap is a run of unmeasured codes between two measured ones. In a gap
    that holds a visited code and is not settled, the two codes about the
    interpolated crossing of the cal level are returned when its ends lie
    on opposite sides, and otherwise the code interpolated nearest 1.5
    margins beyond the cal level, so that one measurement usually settles
    the rest. When the measured transfer falls, every unmeasured visited
    code is returned.
    """
    measured = sorted(points)
    outside = [code for code in visited if not measured[0] <= code <= measured[-1]]
    if outside:
        raise ValueError(f"visited codes {outside} lie outside the measured codes")
    if not rises(points):
        return sorted(code for code in visited if code not in points)
    wanted = []
    for low, high in zip(measured, measured[1:]):
        if not any(low < code < high for code in visited):
            continue
        first, last = points[low], points[high]
        if (first > margin and last > margin) or (first < -margin and last < -margin):
            continue
        inside = range(low + 1, high)
        values = {code: first + (last - first) * (code - low) / (high - low) for code in range(low, high + 1)}
        if (first < 0) != (last < 0):
            turn = max(code for code in values if (values[code] < 0) == (first < 0))
            wanted += [code for code in (turn, turn + 1) if code in inside]
        else:
            side = 1 if first > 0 else -1
            wanted.append(min(inside, key=lambda code: abs(values[code] - side * 1.5 * margin)))
    return wanted


def planned(points, visited, margin=COVER_MARGIN):
    """Every code to measure in one round: uncovered() repeated with each chosen code at its interpolated value.

    The logic walks from code 0 to the table's crossing, so each code on
    that path counts as visited too. Measuring the crossing pair and the
    code that settles the path in one round saves the rounds in which the
    logic would only have revealed them.
    """
    table = dict(points)
    low, high = crossing(points)
    path = set(range(min(0, low), max(0, high) + 1)) | set(visited)
    wanted = []
    for _ in range(2 * TRIM_FULL + 1):
        more = [code for code in uncovered(table, path, margin) if code not in table]
        if not more:
            return sorted(wanted)
        line = trim_table(table)
        table.update({code: threshold_at(line, code) for code in more})
        wanted += more
    raise ValueError("the plan of codes to measure does not settle")


def tables_text(tables):
    """The calibration bench's input: one line a seed and slicer, 'seed index points code mV ...'.

    tables is {seed: {slicer: [(code, volts), ...]}}.
    """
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
        if not line or line.startswith("visit "):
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


def parse_visits(text, seeds):
    """{(seed, slicer): set of trim codes} that each slicer decided at while cal was high."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("visit"):
            continue
        match = VISIT.match(line)
        if not match:
            raise ValueError(f"garbled visit line {line!r}")
        key = (int(match.group(1)), SLICERS[int(match.group(2))])
        if key in found:
            raise ValueError(f"visits of seed {key[0]} slicer {key[1]} listed twice")
        codes = {int(code) for code in match.group(3).split()}
        if any(abs(code) > TRIM_FULL for code in codes):
            raise ValueError(f"seed {key[0]} slicer {key[1]}: a visited code lies beyond +-{TRIM_FULL}")
        found[key] = codes
    missing = [(seed, slicer) for seed in seeds for slicer in SLICERS if (seed, slicer) not in found]
    if missing or len(found) != len(seeds) * len(SLICERS):
        raise ValueError(f"visits missing for {missing} or listed for other seeds")
    return found


CAL_SOURCES = ("rtl/*.sv", "benches/common/rx_bench_pkg.sv", "benches/mismatch/tb_mismatch.sv")


def build_calibration(corner):
    """The calibration bench under Verilator; returns its binary."""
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
    return binary


def calibrate(corner, binary, tables, name):
    """rx_logic's offset calibration on slicers that follow the trim tables.

    Returns (parse_calibration's result, parse_visits' result).
    """
    path = corner.folder / f"{name}_tables.txt"
    path.write_text(tables_text(tables))
    output = corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run([str(binary), f"+tables={path}", f"+result={output}", f"+noise_mv={NOISE_MV}"],
                            cwd=corner.folder, capture_output=True, text=True)
    (corner.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise SimulationError(f"the calibration run failed (exit {result.returncode}); see {name}.log")
    text = output.read_text()
    return parse_calibration(text, sorted(tables)), parse_visits(text, sorted(tables))


# TRIM REACH

def reach_sides(points):
    """(low, high): the trim's reach below and above code 0 from {code: volts}."""
    return points[0] - points[-TRIM_FULL], points[TRIM_FULL] - points[0]


def coarse_sides(points, halves):
    """{(seed, slicer, side): (reach, half width)} of every side from the calibration's searches.

    side is -1 below code 0 and +1 above; the half width adds the brackets
    of code 0 and of the end.
    """
    sides = {}
    for key, table in points.items():
        for side, reach in zip((-1, 1), reach_sides(table)):
            sides[key + (side,)] = (reach, halves[key][0] + halves[key][side * TRIM_FULL])
    return sides


def fine_sides(fine):
    """{(seed, slicer, side): reach} of the sides whose code 0 and end were both searched finely."""
    sides = {}
    for key, table in fine.items():
        for side in (-1, 1):
            if 0 in table and side * TRIM_FULL in table:
                sides[key + (side,)] = side * (table[side * TRIM_FULL] - table[0])
    return sides


def unsettled(coarse, fine, allowance):
    """Sides still to search finely, those whose coarse reach can lie below the least reach known, lowest first.

    coarse is coarse_sides(), fine fine_sides(); each coarse reach may lie
    its half width plus twice the allowance from the fine one.
    """
    open_sides = [side for side in coarse if side not in fine]
    widths = {side: coarse[side][1] + 2 * allowance for side in coarse}
    known = list(fine.values()) + [coarse[side][0] + widths[side] for side in open_sides]
    if not known:
        raise ValueError("no trim reach to compare")
    least = min(known)
    lows = {side: coarse[side][0] - widths[side] for side in open_sides}
    return sorted((side for side in open_sides if lows[side] < least), key=lambda side: (lows[side], side))


def outside(coarse, fine, allowance):
    """Sides whose fine reach lies beyond their coarse reach's half width plus twice the allowance."""
    return sorted(side for side, reach in fine.items()
                  if abs(reach - coarse[side][0]) > coarse[side][1] + 2 * allowance)


# FIGURES

def figures(before, sides, final, reach, calibration, sigma):
    """The bench's figures in mV and counts.

    before: {(seed, slicer): volts} at trim 0; sides: {(seed, slicer):
    (low, high)} the trim's reach from code 0; final: {(seed, slicer):
    volts} at the chosen trim; reach: {(seed, slicer): bool} for the H
    slicers; calibration as parse_calibration; sigma the offset sigma
    predicted from the sensitivities, in volts. The sample sigma is the
    root mean square about zero, so a common offset counts too. A failed
    calibration names one slicer, so cal_failures counts seeds and slicers
    alike.
    """
    keys = sorted(before)
    if not keys or sorted(final) != keys or sorted(sides) != keys:
        raise ValueError("the measurements do not cover the same slicers")
    if not (np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"the predicted offset sigma {sigma!r} is not positive")
    offset = max(abs(final[key]) for key in keys)
    sample = float(np.sqrt(np.mean([before[key] ** 2 for key in keys])))
    least = min(min(sides[key]) for key in keys)
    seeds = sorted({seed for seed, _ in keys})
    failures = sum(1 for seed in seeds if calibration[seed][1] != 0)
    expected = sorted((seed, slicer) for seed in seeds for slicer in HIGH)
    if sorted(reach) != expected:
        raise ValueError("the reach tests do not cover every H slicer")
    return {
        "offset_mv": 1e3 * offset,
        "seeds": len(seeds),
        "offset_sigma_mv": 1e3 * sigma,
        "offset_sample_sigma_mv": 1e3 * sample,
        "trim_range_sigma": least / sigma,
        "trim_reach_mv": 1e3 * least,
        "cal_failures": failures,
        "reach_failures": sum(1 for key in expected if not reach[key]),
    }


def measure(corner, cells, requests, search, name, step):
    """Thresholds at the requested codes: {(seed, slicer, code): (volts, half width)}.

    requests is {(seed, slicer): [codes]} and search(key, code) gives the
    Search of one code. A seed gets as many groups as its longest list, and
    a slicer with a shorter list is held at trim 0 in the others.
    """
    groups = []
    for seed in sorted({seed for seed, _ in requests}):
        lists = {slicer: list(requests.get((seed, slicer), [])) for slicer in SLICERS}
        for index in range(max(len(codes) for codes in lists.values())):
            searches = {slicer: search((seed, slicer), codes[index]) if index < len(codes) else Search(0, 0, 0.0, 0.0, 1)
                        for slicer, codes in lists.items()}
            groups.append((seed, f"{name[0]}{index}", searches))
    if not groups:
        return {}
    found = thresholds(corner, cells, groups, name, step)
    return {(seed, slicer, item.trim): found[(seed, label, slicer)]
            for seed, label, searches in groups for slicer, item in searches.items() if item.step > 0}


def main():
    corner = Corner.from_environ("mismatch")
    sigma_vt = environ_number("SIGNOFF_SIGMA_VT_MV") * 1e-3
    netlist = corner.netlist.read_text()
    cells = {seed: drawn_cells(netlist, seed, sigma_vt) for seed in SEEDS}
    keys = [(seed, slicer) for seed in SEEDS for slicer in SLICERS]

    # front-end levels, tail currents and common mode
    text = simulate(corner, "levels", levels_deck(corner, cells), None)
    levels = front_end_levels(text, SEEDS)
    spread = bias_figures(front_end_bias(text, SEEDS))

    # sensitivities on nominal copies
    probes = probe_list(netlist, sigma_vt)
    text = simulate(corner, "probe_levels", probe_levels_deck(corner, netlist, probes), None)
    probe_levels = printed_values(text, level_names(probes))
    probe_cells, groups, slots = probe_groups(netlist, probes, probe_levels)
    found = thresholds(corner, probe_cells, groups, "probe", TIME_STEP)
    probed = {key: {slicer: found[(key, label, slicer)][0] for slicer in SLICERS} for key, label, _ in groups}
    slopes, gains = sensitivities(probes, probe_levels, probed, slots, response_probes(probes, probe_levels))
    rows, sigma = contributions(probes, slopes, sigma_vt)
    nominal_offset, nominal_low, nominal_high = nominal_figures(probed)
    (corner.folder / "sensitivities.txt").write_text(sensitivity_text(rows, sigma, gains))

    # trim 0, then the ends, then the codes about each table's crossing
    points = {key: {} for key in keys}
    halves = {key: {} for key in keys}

    def add(found):
        for (seed, slicer, code), (volts, half) in found.items():
            points[(seed, slicer)][code] = volts
            halves[(seed, slicer)][code] = half

    def interpolated(key, code):
        return Search(code, 0, threshold_at(trim_table(points[key]), code), *CODE_SEARCH)

    def end(key, code):
        return Search(code, 0, points[key][0] + (nominal_high if code > 0 else -nominal_low), *END_SEARCH)

    add(measure(corner, cells, {key: [0] for key in keys}, lambda key, code: Search(code, 0, 0.0, *ZERO_SEARCH),
                "zero", TIME_STEP))
    add(measure(corner, cells, {key: [-TRIM_FULL, TRIM_FULL] for key in keys}, end, "ends", TIME_STEP))
    add(measure(corner, cells, {key: planned(points[key], set()) for key in keys}, interpolated, "cross",
                TIME_STEP))

    # calibration by the logic until it visits no code the tables only interpolate
    binary = build_calibration(corner)
    for turn in range(CAL_ROUNDS):
        tables = {seed: {slicer: trim_table(points[(seed, slicer)]) for slicer in SLICERS} for seed in SEEDS}
        calibration, visits = calibrate(corner, binary, tables, f"calibration{turn}")
        requests = {key: codes for key in keys if (codes := planned(points[key], visits[key]))}
        if not requests:
            break
        add(measure(corner, cells, requests, interpolated, f"visited{turn}", TIME_STEP))
    else:
        raise ValueError(f"the logic still visits unmeasured codes after {CAL_ROUNDS} runs")
    runs = turn + 1

    # offset at the chosen codes, and the reach's sides that can be the least
    # Both are searched at the final step about the calibration's thresholds.
    chosen = {(seed, slicer): calibration[seed][3][slicer] for seed, slicer in keys}
    fine = {key: {} for key in keys}
    coarse = coarse_sides(points, halves)
    allowance = STEP_ALLOWANCE
    requests = {key: [code] for key, code in chosen.items()}
    for turn in range(len(coarse) + 1):
        while outside(coarse, fine_sides(fine), allowance):
            allowance *= 2
        for seed, slicer, side in unsettled(coarse, fine_sides(fine), allowance)[:WORKERS]:
            wanted = requests.setdefault((seed, slicer), [])
            known = set(wanted) | set(fine[(seed, slicer)])
            wanted += [code for code in (0, side * TRIM_FULL) if code not in known]
        if not requests:
            break
        found = measure(corner, cells, requests,
                        lambda key, code: Search(code, 0, threshold_at(trim_table(points[key]), code), *FINAL_SEARCH),
                        f"final{turn}", FINAL_TIME_STEP)
        for (seed, slicer, code), (volts, _) in found.items():
            fine[(seed, slicer)][code] = volts
        requests = {}
    else:
        raise ValueError("the least trim reach does not settle")
    final = {key: fine[key][code] for key, code in chosen.items()}
    refined = fine_sides(fine)
    sides = {key: tuple(refined.get(key + (side,), coarse[key + (side,)][0]) for side in (-1, 1)) for key in keys}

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
    reach = {(seed, slicer): bool(not held[(seed, "s", slicer)][-1] and held[(seed, "d", slicer)][-1])
             for seed in SEEDS for slicer in HIGH}

    before = {key: values[0] for key, values in points.items()}
    result = figures(before, sides, final, reach, calibration, sigma)
    result.update(spread)
    result["offset_nominal_mv"] = 1e3 * nominal_offset
    linear = linear_offsets(probes, slopes, sigma_vt, keys, probed["nom"])
    result["offset_linear_residual_mv"] = 1e3 * np.sqrt(np.mean([(before[key] - linear[key]) ** 2 for key in keys]))
    result["offset_slicer_sigma_mv"] = 1e3 * np.sqrt(sum(row[2] for row in rows if row[0].cell == "slicer"))
    result["offset_front_end_sigma_mv"] = 1e3 * np.sqrt(sum(row[2] for row in rows if row[0].cell != "slicer"))
    result["trim_reach_nominal_mv"] = 1e3 * min(nominal_low, nominal_high)
    result["reach_sides_refined"] = len(refined)
    result["calibration_runs"] = runs
    result["codes_measured"] = sum(len(values) for values in points.values())
    (corner.folder / "slicers.txt").write_text(detail_text(points, sides, refined, final, calibration, reach))
    report(result, calibration, final, rows, sigma)
    return 0


def environ_number(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"mismatch: {name} is not set; run it through signoff")
    try:
        return float(value)
    except ValueError:
        raise SystemExit(f"mismatch: {name} = {value!r} is not a number") from None


def detail_text(points, sides, refined, final, calibration, reach):
    """One line a slicer; a reach side marked f was searched at the final step, c only by the calibration's searches."""
    lines = [f"# seed slicer thr_mv_trim_m{TRIM_FULL} thr_mv_trim_0 thr_mv_trim_{TRIM_FULL} reach_low_mv reach_high_mv "
             "searched trim offset_mv reach cause measured(code:mV)"]
    for seed, slicer in sorted(points):
        table = points[(seed, slicer)]
        marks = "".join("f" if (seed, slicer, side) in refined else "c" for side in (-1, 1))
        measured = " ".join(f"{code}:{1e3 * volts:.2f}" for code, volts in sorted(table.items()))
        low, high = sides[(seed, slicer)]
        lines.append(f"{seed} {slicer} {1e3 * table[-TRIM_FULL]:.3f} {1e3 * table[0]:.3f} "
                     f"{1e3 * table[TRIM_FULL]:.3f} {1e3 * low:.3f} {1e3 * high:.3f} {marks} "
                     f"{calibration[seed][3][slicer]} {1e3 * final[(seed, slicer)]:.3f} "
                     f"{int(reach.get((seed, slicer), True))} {calibration[seed][1]} {measured}")
    return "\n".join(lines) + "\n"


def report(result, calibration, final, rows, sigma):
    for name in ("offset_mv", "seeds", "offset_sigma_mv", "offset_sample_sigma_mv", "offset_slicer_sigma_mv",
                 "offset_front_end_sigma_mv", "offset_nominal_mv", "offset_linear_residual_mv", "trim_range_sigma",
                 "trim_reach_mv",
                 "trim_reach_nominal_mv", "reach_sides_refined", "cal_failures", "reach_failures",
                 "tail_current_sigma_pct", "ctle_tail_sigma_pct", "gain_tail_sigma_pct", "slicer_cm_sigma_mv",
                 "calibration_runs", "codes_measured"):
        value = result[name]
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for probe, slope, variance in rows[:SHOWN]:
        name = f"{probe.cell}_{probe.device}"
        print(f"sensitivity_{name} = {slope:.4g}")
        print(f"share_{name}_pct = {100 * variance / sigma ** 2:.3g}")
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
