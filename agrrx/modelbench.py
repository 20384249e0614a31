import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from agrrx import blocks, settling
from agrrx.spice import ROOT, SLICERS, UI, Corner, SimulationError, deck_head, run_spice

WORKERS = 2
NOISE_MV = 1.0            # rms at the slicer input, assumed as in model/budget.py
CLOCK_WINDOW = blocks.CLOCK_PERIODS * 2 * UI
MODEL_SOURCES = ("rtl/*.sv", "model/*.sv", "benches/common/rx_bench_pkg.sv", "benches/common/rx_bench_harness.sv",
                 "benches/model/tb_model.sv")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
SETTLING_DECK = ROOT / "benches/dac_settling.sp"

TRAINING_FIGURES = ("boost", "phase_ps", "done", "fail_cause", "class_level_fs",
                    "trim_eh", "trim_el", "trim_oh", "trim_ol", "thr_eh", "thr_el", "thr_oh", "thr_ol",
                    "level_s_e", "level_d_e", "level_s_o", "level_d_o",
                    "eye_mv", "eye_ui", "eye_dfe_off_mv", "eye_dfe_off_ui")
EYE_FIGURES = ("lane_eye_mv", "lane_eye_ui", "lane_eye_dfe_off_mv", "lane_eye_dfe_off_ui",
               "steady_eye_mv", "steady_eye_ui", "steady_eye_dfe_off_mv")


@dataclass
class Blocks:
    response_start: float
    responses: list
    gain: float
    limit: float
    fit_error: float
    common_mode: float
    thr_table: list
    trim_table: list
    insertion: float
    duty: float
    cal_leak: float
    thr_settle: float
    trim_settle: float
    offset: float = field(init=False)

    def __post_init__(self):
        self.offset = blocks.threshold_of(self.thr_table, 0)


def settling_times(corner):
    """thr and trim settling in seconds from the settling bench's own deck, run at the corner."""
    deck = SETTLING_DECK.read_text().splitlines()
    # the deck ramps its own supply as deck_head does
    lines = deck_head(corner, deck[0], levels=False)[:-1]
    lines += [line for line in deck[1:] if line.strip() != ".end"]
    (table,) = run_spice(corner, "dac_settling", lines, ["settle.txt"], settling.STOP)
    figures = settling.figures(settling.analyse(table, float(os.environ["SIGNOFF_RFACTOR"]))[0])
    if figures["drift_steps"] > settling.DRIFT:
        raise SimulationError(f"a DAC was still moving {figures['drift_steps']:.3f} steps at a window's end")
    return 1e-9 * figures["thr_settle_ns"], 1e-9 * figures["trim_settle_ns"]


def block_runs(corner):
    """Front end AC and DC, the cal leak, the slicer's threshold search and the clock path, at the corner.

    The search runs at the front end's output common mode, so the front end
    comes first. The cal leak's AC run needs nothing measured, so it runs
    beside the front end, and the front end's compression then scales it.
    """
    zero = {name: 0 for name in SLICERS}

    def leak():
        lines, outputs = blocks.cal_leak_deck(corner)
        high, low = run_spice(corner, "cal_leak", lines, outputs)
        return blocks.cal_leak(high, low)

    def search():
        lines, output, tstop = blocks.search_deck(corner, common_mode)
        (table,) = run_spice(corner, "search", lines, [output], tstop)
        found = blocks.thresholds_from_search(table, blocks.search_points(), corner.vdd)
        return blocks.slicer_tables(found)

    def clock():
        lines, output, tstop = blocks.clock_deck(corner, zero, zero)
        (table,) = run_spice(corner, "clock", lines, [output], tstop)
        return blocks.clock_figures(table, corner.vdd, 2 * UI, CLOCK_WINDOW)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        leak_job = pool.submit(leak)
        settling_job = pool.submit(settling_times, corner)
        lines, outputs = blocks.front_end_deck(corner)
        tables = run_spice(corner, "front_end", lines, outputs)
        sweep = tables[0]["vin"]
        if sweep[0] > -0.99 * blocks.DC_SPAN or sweep[-1] < 0.99 * blocks.DC_SPAN:
            raise SimulationError("the front end's DC sweep ended early")
        gain, limit, error = blocks.limit_from_dc(tables[0])
        start, waves = blocks.responses(tables[1:])
        common_mode = blocks.common_mode(tables[0])
        jobs = [pool.submit(job) for job in (search, clock)]
        (thr, trim), (insertion, duty) = [job.result() for job in jobs]
        cal_leak = leak_job.result() * blocks.compression(waves[blocks.CAL_LEAK_BOOST], limit)
        thr_settle, trim_settle = settling_job.result()
    return Blocks(start, waves, gain, limit, error, common_mode, thr, trim, insertion, duty, cal_leak,
                  thr_settle, trim_settle)


def parameter_text(corner_name, measured):
    """The model's parameter file, as model/rx_analog_pkg.sv reads it."""
    def table(pairs):
        return f"{len(pairs)} " + " ".join(f"{code} {1e3 * level:.4f}" for code, level in pairs)

    if not 0 <= measured.cal_leak <= 1:
        raise ValueError(f"a cal leak of {measured.cal_leak} is not a share of the open signal")
    lines = [
        f"# agrrx model parameters at {corner_name}, written by agrrx/modelbench.py from its block runs",
        f"corner {corner_name}",
        f"ui_ps {1e12 * UI:.4f}",
        f"samples_per_ui {blocks.SAMPLES_PER_UI}",
        f"response_start_ps {1e12 * measured.response_start:.4f}",
        f"response_samples {len(measured.responses[0])}",
    ]
    for boost, wave in enumerate(measured.responses):
        lines.append(f"response {boost} " + " ".join(f"{1e3 * value:.5f}" for value in wave))
    offset = 1e3 * measured.offset
    lines += [
        f"limit_mv {1e3 * measured.limit:.4f}",
        f"thr_table {table(measured.thr_table)}",
        f"trim_table {table(measured.trim_table)}",
        f"slicer_offset_mv {offset:.4f} {offset:.4f} {offset:.4f} {offset:.4f}",
        f"clock_insertion_ps {1e12 * measured.insertion:.3f}",
        f"clock_duty_pct {measured.duty:.3f}",
        f"cal_leak {measured.cal_leak:.6g}",
        f"noise_mv {NOISE_MV}",
        f"thr_settle_ns {1e9 * measured.thr_settle:.4f}",
        f"trim_settle_ns {1e9 * measured.trim_settle:.4f}",
    ]
    return "\n".join(lines) + "\n"


def parse_figures(text, names):
    """name = number lines into a dict; every name of names exactly once, nothing garbled."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if " = " not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"garbled figure line {line!r}")
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return found


def build_model(corner):
    """Verilator build of rx_logic with the models and the model bench's top, in the run folder."""
    tool = shutil.which("verilator")
    if tool is None:
        raise SimulationError("verilator is not installed")
    # packages before their users: rtl, model (rx_analog_pkg sorts first), bench package, harness, top
    sources = []
    for pattern in MODEL_SOURCES:
        found = sorted(ROOT.glob(pattern))
        if not found:
            raise SimulationError(f"no model source matches {pattern}")
        sources += [str(path) for path in found]
    folder = corner.folder / "verilator"
    # Unoptimised C++ builds in 28 CPU-seconds instead of 46 at -Os, and
    # each model run then takes about 4 seconds longer. Verilator's own
    # runtime library is built unoptimised too, which saves about 5 more.
    command = [tool, "--binary", "--timing", "-Wall", "-j", "1", "--top-module", "tb_model",
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_GLOBAL=-O0", "--Mdir", str(folder), "-o", "tb_model"] + sources
    log = corner.folder / "verilator.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=corner.folder, stdout=handle, stderr=subprocess.STDOUT)
    binary = folder / "tb_model"
    if result.returncode != 0 or not binary.is_file():
        raise SimulationError(f"the model build failed (exit {result.returncode}); see {log}")
    return binary


def run_model(corner, binary, arguments, log_name):
    log = corner.folder / log_name
    result = subprocess.run([str(binary)] + arguments, cwd=corner.folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"the model run failed (exit {result.returncode}); see {log}")
    return result.stdout


def train(corner):
    """Block runs, parameters, and rx_logic trained on the model from reset to hold."""
    measured = block_runs(corner)
    params = corner.folder / "model_params.txt"
    params.write_text(parameter_text(corner.name, measured))
    binary = build_model(corner)
    output = run_model(corner, binary, [f"+params={params}", f"+result={corner.folder / 'model_result.txt'}",
                                        f"+trace={corner.folder / 'model_trace.txt'}"], "model_run.log")
    figures = parse_figures(output, TRAINING_FIGURES)
    if figures["done"] == 1 and "training_cycles" not in figures:
        raise ValueError("the model reports done but no training_cycles")
    return measured, binary, params, figures


def model_eye(corner, binary, params, bits, first, last):
    """The model's eye at its own sampling phase over bits first..last of the bits sent from time zero,
    after an idle line, with the trained codes; and its periodic PRBS7 eye, the steady state."""
    path = corner.folder / "lane_bits.txt"
    path.write_text("\n".join(str(int(bit)) for bit in bits) + "\n")
    output = run_model(corner, binary, [f"+params={params}", "+mode=eye",
                                        f"+result={corner.folder / 'model_result.txt'}",
                                        f"+bits={path}", f"+first={first}", f"+last={last}"], "model_eye.log")
    return parse_figures(output, EYE_FIGURES)


def report(measured, figures):
    print(f"front_end_gain = {measured.gain:.4f}")
    print(f"limit_mv = {1e3 * measured.limit:.2f}")
    print(f"limit_fit_error_pct = {100 * measured.fit_error:.2f}")
    print(f"slicer_common_mode_v = {measured.common_mode:.4f}")
    print(f"thr_full_scale_mv = {1e3 * (measured.thr_table[-1][1] - measured.offset):.2f}")
    print(f"clock_insertion_ps = {1e12 * measured.insertion:.2f}")
    print(f"clock_duty_pct = {measured.duty:.3f}")
    print(f"cal_leak = {measured.cal_leak:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_minutes():
    """CPU time of every child process waited for so far: ngspice, Verilator and the model."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    corner = Corner.from_environ("model")
    measured, _, _, figures = train(corner)
    report(measured, figures)
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    if figures["done"] != 1:
        print(f"model: training stopped with fail cause {int(figures['fail_cause'])}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

