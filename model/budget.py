#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agrrx.lane import DEMUX_DELAY  # noqa: E402
from agrrx.prbs import prbs7  # noqa: E402
from agrrx.spice import TX_EDGE, UI  # noqa: E402

BOOSTS = 8
SLICERS = 4
ITEMS = ("corner", "ui_ps", "samples_per_ui", "response_start_ps", "response_samples", "limit_mv",
         "thr_table", "trim_table", "slicer_offset_mv", "clock_insertion_ps", "clock_duty_pct", "cal_leak",
         "noise_mv", "thr_settle_ns", "trim_settle_ns")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
INTEGER = re.compile(r"[-+]?\d+")

# ERROR-RATE ASSUMPTIONS
NOISE_MV = 1.0            # rms at the slicer input, the Gaussian noise the model adds (its noise_mv)
JITTER_PS = 0.5           # rms random jitter of CLK at the slicer pins, assumed because no run measures any

# ENERGY AND LATENCY
BIT_RATE_GBPS = 16.0
UI_PS = 1e12 * UI
ENERGY_LIMIT_PJ = 0.6     # at typical
WORD_BITS = 16
STREAMS = 2               # one 1:8 demux each for the even and odd streams
CORNER = "tt_0p700v_25c"
CHANNEL_CORNER = "tt_0p700v_25c"   # the channel bench runs at typical only, and no corner moves it

# Figures each block bench prints, by bench. The front end's current holds the
# bias block, the termination's common-mode divider, the CTLE and the gain
# stage. The dfe bench's pdfe_uw holds the slicers, their DAC reference and thr
# units, the SR latches, muxes, D-latches and retiming latches, with the bias
# block on its own supply, and the clock bench's power holds the clock path
# without its loads. So each block is counted once, and the dfe bench's bias
# current only splits the front end's figure.
#
# The thr units draw their code's current all the time, and the dfe bench
# holds every slicer at 56 units where training leaves a few, so the DAC's
# share is taken out at the bench's codes and put back at the codes the model
# bench trains. The model bench's phase is where the lane places CLK after a
# symbol starts at the transmitter, and the channel's flight time takes the
# pads' share out of it.
BLOCK_FIGURES = {
    "frontend": ("front_current_ma",),
    "dfe": ("pdfe_uw", "bias_current_ua", "dac_current_ua", "dac_units", "retime_ps_even", "retime_ps_odd"),
    "clock": ("power_uw", "insertion_ps"),
    "demux": ("demux_current_ua", "setup_ps", "clk_to_q_ps_l1", "clk_to_q_ps_l2", "clk_to_q_ps_l3"),
    "model": ("phase_ps", "thr_eh", "thr_el", "thr_oh", "thr_ol"),
}
CHANNEL_FIGURES = ("flight_ns",)
LANE_FIGURES = ("energy_pj", "latency_ns")
LOGS = ("command.log", "run.log", "post.log")  # a command bench's log, a deck's, a deck's post script's
HEADERS = ("header.spice", "run.sp")


class BudgetError(ValueError):
    pass


# PARAMETER FILE
@dataclass
class Params:
    corner: str
    ui_ps: float
    samples_per_ui: int
    response_start_ps: float
    responses: np.ndarray         # [boost, sample], mV
    limit_mv: float
    thr_table: list
    trim_table: list
    slicer_offset_mv: list
    clock_insertion_ps: float
    clock_duty_pct: float
    cal_leak: float
    noise_mv: float
    thr_settle_ns: float
    trim_settle_ns: float


def number(word, where):
    if not NUMBER.fullmatch(word):
        raise ValueError(f"{where}: '{word}' is not a number")
    return float(word)


def integer(word, where):
    if not INTEGER.fullmatch(word):
        raise ValueError(f"{where}: '{word}' is not an integer")
    return int(word)


def values(words, where, count):
    if len(words) != count:
        raise ValueError(f"{where}: {len(words)} values where {count} belong")
    return [number(word, where) for word in words]


def table(words, where):
    if not words:
        raise ValueError(f"{where}: the count is missing")
    count = integer(words[0], where)
    if count < 2 or len(words) != 1 + 2 * count:
        raise ValueError(f"{where}: {len(words) - 1} values after a count of {count} pairs")
    return [(integer(words[1 + 2 * i], where), number(words[2 + 2 * i], where)) for i in range(count)]


def read_params(path):
    items = {}
    responses = {}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        name, rest = words[0], words[1:]
        where = f"{path} line {line_number} ({name})"
        if name == "response":
            if not rest:
                raise ValueError(f"{where}: the boost is missing")
            boost = integer(rest[0], where)
            if not 0 <= boost < BOOSTS or boost in responses:
                raise ValueError(f"{where}: boost {boost} is not 0 to 7 or appears twice")
            responses[boost] = [number(word, where) for word in rest[1:]]
            continue
        if name not in ITEMS:
            raise ValueError(f"{where}: unknown item")
        if name in items:
            raise ValueError(f"{where}: the item appears twice")
        items[name] = (rest, where)

    missing = [name for name in ITEMS if name not in items]
    missing += [f"response {boost}" for boost in range(BOOSTS) if boost not in responses]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")

    def single(name, parse=number):
        rest, where = items[name]
        if len(rest) != 1:
            raise ValueError(f"{where}: {len(rest)} values where 1 belongs")
        return parse(rest[0], where)

    samples = single("response_samples", integer)
    for boost, wave in responses.items():
        if len(wave) != samples:
            raise ValueError(f"{path}: the response of boost {boost} has {len(wave)} samples, not {samples}")
    params = Params(
        corner=single("corner", lambda word, where: word),
        ui_ps=single("ui_ps"),
        samples_per_ui=single("samples_per_ui", integer),
        response_start_ps=single("response_start_ps"),
        responses=np.array([responses[boost] for boost in range(BOOSTS)]),
        limit_mv=single("limit_mv"),
        thr_table=table(*items["thr_table"]),
        trim_table=table(*items["trim_table"]),
        slicer_offset_mv=values(*items["slicer_offset_mv"], SLICERS),
        clock_insertion_ps=single("clock_insertion_ps"),
        clock_duty_pct=single("clock_duty_pct"),
        cal_leak=single("cal_leak"),
        noise_mv=single("noise_mv"),
        thr_settle_ns=single("thr_settle_ns"),
        trim_settle_ns=single("trim_settle_ns"),
    )
    if params.ui_ps <= 0 or params.samples_per_ui < 1 or params.limit_mv <= 0:
        raise ValueError(f"{path}: ui_ps, samples_per_ui and limit_mv must be positive")
    return params


# PULSE RESPONSE AND EYE
def limit(x_mv, limit_mv):
    return limit_mv * np.tanh(np.asarray(x_mv, float) / limit_mv)


def cursors(response, index, samples_per_ui):
    """Pre-cursor, main cursor and post-cursor at grid index; zero off the record."""
    def at(i):
        return float(response[i]) if 0 <= i < len(response) else 0.0
    return at(index - samples_per_ui), at(index), at(index + samples_per_ui)


def slicer_inputs(response, index, samples_per_ui, bits, limit_mv):
    """y[n] = A tanh(x[n] / A), x[n] = sum_m a[n-m] p(t + m UI), the pattern repeating and t at grid index."""
    bits = np.asarray(bits)
    symbols = 2.0 * bits - 1.0
    period = bits.size
    taps = np.asarray(response[index % samples_per_ui::samples_per_ui], float)
    first = -(index // samples_per_ui)
    kernel = np.zeros(period)
    np.add.at(kernel, (first + np.arange(taps.size)) % period, taps)
    n = np.arange(period)
    linear = symbols[(n[:, None] - n[None, :]) % period] @ kernel
    return limit(linear, limit_mv)


def class_levels(inputs, bits):
    """Mean slicer input of classes (previous, current) 00, 01, 10, 11 of a repeating pattern."""
    bits = np.asarray(bits)
    index = 2 * np.roll(bits, 1) + bits
    if not all((index == k).any() for k in range(4)):
        raise ValueError("the pattern lacks one of the four classes")
    return np.array([inputs[index == k].mean() for k in range(4)])


def midpoint_thresholds(levels):
    """H between classes 11 and 10, L between 01 and 00."""
    return 0.5 * (levels[3] + levels[2]), 0.5 * (levels[1] + levels[0])


def distances(inputs, bits, thr_high, thr_low):
    """Distance of each bit to the threshold it meets, positive on the correct side."""
    bits = np.asarray(bits)
    threshold = np.where(np.roll(bits, 1) == 1, thr_high, thr_low)
    return np.where(bits == 1, 1.0, -1.0) * (inputs - threshold)


def eye_height(inputs, bits, thr_high, thr_low):
    return 2.0 * float(distances(inputs, bits, thr_high, thr_low).min())


@dataclass
class Eye:
    boost: int
    index: int
    height_mv: float
    width_ui: float
    levels: np.ndarray
    thr_high: float
    thr_low: float


def best_eye(params, boost, bits):
    """Largest inner eye against the class midpoints, on the grid within a UI of the peak."""
    response = params.responses[boost]
    step = params.samples_per_ui
    peak = int(np.argmax(response))
    grid = range(max(peak - step, 0), min(peak + step, len(response) - 1) + 1)
    inputs = {i: slicer_inputs(response, i, step, bits, params.limit_mv) for i in grid}
    heights = {}
    for i in grid:
        levels = class_levels(inputs[i], bits)
        heights[i] = eye_height(inputs[i], bits, *midpoint_thresholds(levels))
    best = max(grid, key=lambda i: (heights[i], -i))
    levels = class_levels(inputs[best], bits)
    thr_high, thr_low = midpoint_thresholds(levels)

    # width with the thresholds held where the height is largest
    open_phases = [i for i in grid if eye_height(inputs[i], bits, thr_high, thr_low) > 0]
    low = high = best
    while low - 1 in open_phases:
        low -= 1
    while high + 1 in open_phases:
        high += 1
    width = (high - low + 1) / step if heights[best] > 0 else 0.0
    return Eye(boost, best, heights[best], width, levels, thr_high, thr_low)


def phase_ps(params, index):
    return params.response_start_ps + index * params.ui_ps / params.samples_per_ui


# ERROR RATE
def log10_q(x):
    """log10 of the Gaussian tail Q(x); where erfc underflows, from its asymptotic series."""
    if x < 30.0:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2.0)))
    series = math.log1p(-1.0 / x**2 + 3.0 / x**4)
    return (-0.5 * x * x - math.log(x * math.sqrt(2.0 * math.pi)) + series) / math.log(10.0)


def log10_error_rate(distances_mv, slopes_mv_per_ps, noise_mv, jitter_ps):
    """log10 of the mean of Q(d / sigma), sigma^2 = noise^2 + (slope * jitter)^2, over the bits."""
    distances_mv = np.asarray(distances_mv, float)
    slopes_mv_per_ps = np.asarray(slopes_mv_per_ps, float)
    if distances_mv.size == 0 or distances_mv.shape != slopes_mv_per_ps.shape:
        raise ValueError("one slope is needed for every distance")
    sigma = np.hypot(noise_mv, slopes_mv_per_ps * jitter_ps)
    if np.any(sigma <= 0):
        raise ValueError("the error rate needs noise or jitter")
    logs = np.array([log10_q(d / s) for d, s in zip(distances_mv, sigma)])
    top = logs.max()
    return float(top + math.log10(np.mean(10.0 ** (logs - top))))


def duty_error_ps(params):
    """Shift of the odd sampling instant, CLK's falling edge, from one UI after the rising edge."""
    return (params.clock_duty_pct / 100.0 - 0.5) * 2.0 * params.ui_ps


def bit_errors_log10(params, eye, bits):
    """log10 of the mean error probability of the pattern's bits.

    The pattern's 127 bits are an odd count, so the even phase samples each bit
    once and the odd phase, moved by the duty error, samples it a period later.
    """
    response = params.responses[eye.boost]
    step_ps = params.ui_ps / params.samples_per_ui
    inputs = [slicer_inputs(response, eye.index + k, params.samples_per_ui, bits, params.limit_mv)
              for k in (-1, 0, 1)]
    slopes = (inputs[2] - inputs[0]) / (2.0 * step_ps)
    even = distances(inputs[1], bits, eye.thr_high, eye.thr_low)
    odd = distances(inputs[1] + slopes * duty_error_ps(params), bits, eye.thr_high, eye.thr_low)
    return log10_error_rate(np.concatenate((even, odd)), np.concatenate((slopes, slopes)), NOISE_MV,
                            JITTER_PS)


def scientific(log10_value):
    """A number given by its log10, which may lie beyond the range of a float."""
    exponent = math.floor(log10_value)
    mantissa = 10.0 ** (log10_value - exponent)
    if mantissa >= 9.995:
        mantissa, exponent = 1.0, exponent + 1
    return f"{mantissa:.2f}e{exponent:d}"


# RUN FOLDERS
def run_folder(folders, bench, corner):
    """The one run folder of bench at corner and wirefactor 1 below the sign-off folders given.

    A run without settings is named by its corner, and `--at wirefactor=1.0`
    adds the setting to the name.
    """
    found = []
    for folder in folders:
        base = Path(folder) / "spec" / bench
        found += [base / name for name in (corner, f"{corner}_wirefactor_1.0") if (base / name).is_dir()]
    if not found:
        searched = ", ".join(str(folder) for folder in folders)
        raise BudgetError(f"no run of bench {bench} at {corner} in {searched}")
    if len(found) > 1:
        raise BudgetError(f"bench {bench} ran more than once at {corner}: {', '.join(map(str, found))}")
    return found[0]


def run_logs(folder):
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise BudgetError(f"{folder} holds no {', '.join(LOGS)}")
    return logs


def read_figures(paths, names):
    """{name: value} of figures printed once each as 'name = number' in a run's logs."""
    values = {}
    for path in paths:
        for line_number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
            name, equals, rest = line.partition("=")
            name = name.strip()
            if not equals or name not in names:
                continue
            word = rest.strip()
            if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
                raise BudgetError(f"{path} line {line_number}: {name} = '{word}' is not a finite number")
            if name in values:
                raise BudgetError(f"{path} line {line_number}: {name} is printed twice")
            values[name] = float(word)
    missing = [name for name in names if name not in values]
    if missing:
        raise BudgetError(f"{', '.join(map(str, paths))} print no {', '.join(missing)}")
    return values


def read_vdd(folder):
    for name in HEADERS:
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                words = line.split()
                if len(words) == 2 and words[0].lower() == ".param" and words[1].startswith("vdd="):
                    value = words[1][len("vdd="):]
                    if not NUMBER.fullmatch(value):
                        raise BudgetError(f"{path}: vdd '{value}' is not a number")
                    return float(value)
            raise BudgetError(f"{path} sets no vdd")
    raise BudgetError(f"{folder} holds no {' or '.join(HEADERS)}")


def bench_figures(folders, bench, names, corner):
    """Figures of one bench's run at corner, and the supply of that run."""
    folder = run_folder(folders, bench, corner)
    return read_figures(run_logs(folder), names), read_vdd(folder)


# ENERGY
def energy_pj_per_bit(currents_ua, vdd, bit_rate_gbps):
    return sum(currents_ua) * 1e-6 * vdd / (bit_rate_gbps * 1e9) * 1e12


def block_powers_uw(figures, vdd):
    """Supply power of each block group in uW from the block benches' figures."""
    dfe = figures["dfe"]
    if dfe["dac_units"] < 1:
        raise BudgetError(f"the dfe bench's DAC holds {dfe['dac_units']} units")
    unit_ua = dfe["dac_current_ua"] / dfe["dac_units"]
    trained_units = sum(abs(figures["model"][f"thr_{name}"]) for name in ("eh", "el", "oh", "ol"))
    front = 1e3 * figures["frontend"]["front_current_ma"] * vdd
    bias = dfe["bias_current_ua"] * vdd
    powers = {
        "bias": bias,
        "front_end": front - bias,
        "slicers_latches": dfe["pdfe_uw"] - dfe["dac_current_ua"] * vdd,
        "thr_dac": trained_units * unit_ua * vdd,
        "clock_path": figures["clock"]["power_uw"],
        "demux": STREAMS * figures["demux"]["demux_current_ua"] * vdd,
    }
    negative = [name for name, power in powers.items() if power < 0 or (power == 0 and name != "thr_dac")]
    if negative:
        raise BudgetError(f"supply power of {', '.join(negative)} is not positive, so a sign or figure is wrong")
    return powers


# LATENCY
def next_edge(time_ps, edge_ps, spacing_ps):
    """First edge at or after time_ps of a clock with edges at edge_ps + k spacing_ps."""
    return edge_ps + spacing_ps * math.ceil((time_ps - edge_ps) / spacing_ps - 1e-9)


def demux_level(arrival_ps, rise_ps, period_ps, setup_ps, clock_to_output_ps):
    """Output time of one demux level for a bit that reaches its input at arrival_ps.

    The stage takes the bit at the first edge of either sense that leaves its
    setup, and both outputs change after the rising edge at or after it.
    """
    taken = next_edge(arrival_ps + setup_ps, rise_ps, period_ps / 2)
    return next_edge(taken, rise_ps, period_ps) + clock_to_output_ps


def latency_ps(ui_ps, insertion_ps, retime_ps, demux_ps, clock_to_output_ps, setup_ps, pads_to_sample_ps):
    """First bit of a word from the pads to the demux output.

    Times run from an 8 GHz source edge. The last (odd) bit of a pair is
    sampled on CLKB, and both bits leave the retiming latches after the next
    CLK edge. The word ends with the pair that reaches its ck1 edge soonest
    after it is sampled, so every pair position in the 1 ns cycle is tried,
    and the first bit of the word arrived 15 UI before that pair's odd bit.
    """
    best = math.inf
    for pair in range(WORD_BITS // 2):
        source = 2.0 * ui_ps * pair
        sampled = source + insertion_ps + ui_ps
        retimed = source + insertion_ps + 2.0 * ui_ps + retime_ps
        level1 = demux_level(retimed, demux_ps["ck4"], 4.0 * ui_ps, setup_ps, clock_to_output_ps[0])
        level2 = demux_level(level1, demux_ps["ck2"], 8.0 * ui_ps, setup_ps, clock_to_output_ps[1])
        level3 = demux_level(level2, demux_ps["ck1"], 16.0 * ui_ps, setup_ps, clock_to_output_ps[2])
        best = min(best, level3 - sampled)
    return (WORD_BITS - 1) * ui_ps + pads_to_sample_ps + best


def difference_pct(budget_value, lane_value):
    if lane_value <= 0:
        raise BudgetError(f"the lane's figure {lane_value} is not positive")
    return 100.0 * (budget_value - lane_value) / lane_value


def pads_to_sample_ps(phase_ps, flight_ns):
    """From a bit's edge crossing at the pads to its sampling instant at the slicer pins."""
    return phase_ps - 1e3 * flight_ns - 1e12 * TX_EDGE / 2


def block_budget(folders, corner=CORNER):
    """Energy per bit and latency from the block benches' runs, beside the lane's own figures."""
    figures, supplies = {}, {}
    for bench, names in BLOCK_FIGURES.items():
        figures[bench], supplies[bench] = bench_figures(folders, bench, names, corner)
    channel, _ = bench_figures(folders, "channel", CHANNEL_FIGURES, CHANNEL_CORNER)
    lane, supplies["lane"] = bench_figures(folders, "lane", LANE_FIGURES, corner)
    if len(set(supplies.values())) != 1:
        raise BudgetError(f"the runs were made at different supplies: {supplies}")
    vdd = supplies["lane"]

    powers = block_powers_uw(figures, vdd)
    energy = energy_pj_per_bit([power / vdd for power in powers.values()], vdd, BIT_RATE_GBPS)
    demux_ps = {name: 1e12 * delay for name, delay in DEMUX_DELAY.items()}
    dfe, demux = figures["dfe"], figures["demux"]
    retime = max(dfe["retime_ps_even"], dfe["retime_ps_odd"])
    pads_to_sample = pads_to_sample_ps(figures["model"]["phase_ps"], channel["flight_ns"])
    latency = latency_ps(UI_PS, figures["clock"]["insertion_ps"], retime, demux_ps,
                         [demux[f"clk_to_q_ps_l{level}"] for level in (1, 2, 3)], demux["setup_ps"],
                         pads_to_sample)

    result = {"corner": corner, "vdd": vdd}
    result.update({f"power_uw_{name}": power for name, power in powers.items()})
    result.update({
        "budget_energy_pj": energy,
        "lane_energy_pj": lane["energy_pj"],
        "energy_difference_pct": difference_pct(energy, lane["energy_pj"]),
        "energy_headroom_pj": ENERGY_LIMIT_PJ - energy,
        "pads_to_sample_ps": pads_to_sample,
        "retime_ps": retime,
        "latency_floor_ns": (WORD_BITS - 1) * UI_PS / 1e3,
        "budget_latency_ns": latency / 1e3,
        "lane_latency_ns": lane["latency_ns"],
        "latency_difference_pct": difference_pct(latency / 1e3, lane["latency_ns"]),
    })
    return result


# REPORT
def budget(params, boost=None):
    bits = prbs7(127, seed=0x7F)
    boosts = range(BOOSTS) if boost is None else [boost]
    eyes = [best_eye(params, b, bits) for b in boosts]
    eye = max(eyes, key=lambda e: (e.height_mv, -e.boost))
    pre, main, post = cursors(params.responses[eye.boost], eye.index, params.samples_per_ui)
    error_log10 = bit_errors_log10(params, eye, bits)

    figures = {
        "boost": eye.boost,
        "phase_ps": phase_ps(params, eye.index),
        "main_cursor_mv": main,
        "precursor_mv": pre,
        "postcursor_mv": post,
        "level_00_mv": eye.levels[0],
        "level_01_mv": eye.levels[1],
        "level_10_mv": eye.levels[2],
        "level_11_mv": eye.levels[3],
        "thr_high_mv": eye.thr_high,
        "thr_low_mv": eye.thr_low,
        "inner_eye_mv": eye.height_mv,
        "inner_eye_ui": eye.width_ui,
        "noise_mv_rms": NOISE_MV,
        "jitter_ps_rms": JITTER_PS,
        "duty_error_ps": duty_error_ps(params),
        "ber_estimate": scientific(error_log10),
        "ber_estimate_log10": error_log10,
    }
    return figures


def show(figures):
    for name, value in figures.items():
        if isinstance(value, (str, int)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="eye and error rate of a parameter file; energy and latency "
                                                 "from the block benches of sign-off run folders")
    parser.add_argument("params", type=Path, nargs="?", help="model parameter file")
    parser.add_argument("--boost", type=int, choices=range(BOOSTS))
    parser.add_argument("--runs", type=Path, nargs="+", help="sign-off run folders (build/signoff/agrrx)")
    parser.add_argument("--corner", default=CORNER)
    arguments = parser.parse_args()
    if arguments.params is None and not arguments.runs:
        parser.error("give a parameter file, run folders or both")

    if arguments.params is not None:
        params = read_params(arguments.params)
        if params.noise_mv != NOISE_MV:
            print(f"budget: the file's noise_mv is {params.noise_mv}, the error estimate assumes {NOISE_MV}",
                  file=sys.stderr)
        show(budget(params, arguments.boost))
    if arguments.runs:
        show(block_budget(arguments.runs, arguments.corner))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
