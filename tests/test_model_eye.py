import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from agrrx import measure, modelbench
from agrrx.prbs import prbs7
from agrrx.spice import ROOT, Corner, SimulationError

UI_PS = 62.5
TYPICAL = ROOT / "tests" / "cases" / "model_tt.txt"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    corner = Corner("tt_0p700v_25c", 0.7, folder / "header.spice", folder / "cells.spice", folder)
    return corner, modelbench.build_model(corner)


def write_params(folder, response, start_ps, samples_per_ui, limit_mv=1e6, duty_pct=50.0, thr_settle_ns=4.0,
                 trim_settle_ns=4.0):
    """A parameter file whose thr and trim codes read directly in mV, every boost with one response."""
    lines = ["corner tt_0p700v_25c", f"ui_ps {UI_PS}", f"samples_per_ui {samples_per_ui}",
             f"response_start_ps {start_ps}", f"response_samples {len(response)}"]
    lines += [f"response {boost} " + " ".join(f"{value:.5f}" for value in response) for boost in range(8)]
    lines += [f"limit_mv {limit_mv}", "thr_table 3 -127 -127 0 0 127 127", "trim_table 3 -63 -63 0 0 63 63",
              "slicer_offset_mv 0 0 0 0", "clock_insertion_ps 40", f"clock_duty_pct {duty_pct}", "cal_leak 0",
              "noise_mv 0", f"thr_settle_ns {thr_settle_ns}", f"trim_settle_ns {trim_settle_ns}"]
    path = folder / "synthetic_params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_result(folder, phase_ps, thr, boost=0):
    codes = {"thr_eh": thr, "thr_el": -thr, "thr_oh": thr, "thr_ol": -thr,
             "trim_eh": 0, "trim_el": 0, "trim_oh": 0, "trim_ol": 0}
    lines = ["done = 1", f"boost = {boost}", f"phase_ps = {phase_ps:.3f}"]
    lines += [f"{name} = {value}" for name, value in codes.items()]
    (folder / "model_result.txt").write_text("\n".join(lines) + "\n")


def read_params(path):
    items = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            items.setdefault(words[0], []).append(words[1:])
    responses = {int(words[0]): np.array(words[1:], float) for words in items["response"]}
    thr = np.array(items["thr_table"][0][1:], float).reshape(-1, 2).T
    return {"start": float(items["response_start_ps"][0][0]), "per_ui": int(items["samples_per_ui"][0][0]),
            "limit": float(items["limit_mv"][0][0]), "duty": float(items["clock_duty_pct"][0][0]),
            "offset": float(items["slicer_offset_mv"][0][0]), "thr": thr, "responses": responses}


def reference_eye(params, boost, tau_ps, bits, first, last, thr_high, thr_low, periodic):
    """The model's equations in numpy: height at the sampling instant and width about it."""
    response = params["responses"][boost]
    step = UI_PS / params["per_ui"]
    grid = np.arange(response.size)
    count = len(bits)
    symbols = 2.0 * np.asarray(bits, float) - 1.0
    rows = np.arange(first, last + 1)
    taps = np.arange(-40, 140)
    history = rows[:, None] - taps[None, :]
    if periodic:
        line = symbols[history % count]
    else:
        line = np.where(history < 0, 0.0, symbols[np.clip(history, 0, count - 1)])
    phases = np.where(rows % 2 == 0, tau_ps, tau_ps + (params["duty"] / 100 - 0.5) * 2 * UI_PS)
    offsets = np.arange(-params["per_ui"], params["per_ui"] + 1) * step
    samples = np.empty((rows.size, offsets.size))
    for column, offset in enumerate(offsets):
        at = (phases[:, None] + offset + taps[None, :] * UI_PS - params["start"]) / step
        tap = np.interp(at, grid, response, left=0.0, right=0.0)
        linear = np.sum(tap * line, axis=1)
        samples[:, column] = params["limit"] * np.tanh(linear / params["limit"])
    row_bits = np.asarray(bits)[rows % count]
    heights = measure.eye_heights(samples, row_bits, thr_high, thr_low)
    centre = params["per_ui"]
    return heights[centre], measure.open_width(heights, offsets, centre, UI_PS)


# A pulse sampled 125 ps after the symbol starts gives 200 mV, one UI later
# 50 mV and nothing elsewhere: the DFE's thresholds at +-50 mV leave 200 mV
# either side of every bit, zero thresholds 150 mV.
PULSE = [0.0] * 4 + [0.0, 50.0, 100.0, 150.0, 200.0, 162.5, 125.0, 87.5, 50.0, 37.5, 25.0, 12.5] + [0.0] * 8


def test_eye_at_the_sampling_phase_known_answer(model, tmp_path):
    corner, binary = model
    params = write_params(corner.folder, PULSE, 0.0, 4)
    write_result(corner.folder, 125.0, 50)
    bits = prbs7(300)
    eye = modelbench.model_eye(corner, binary, params, bits, 20, 275)
    assert eye["lane_eye_mv"] == pytest.approx(400.0, abs=0.01)
    assert eye["lane_eye_dfe_off_mv"] == pytest.approx(300.0, abs=0.01)
    assert eye["steady_eye_mv"] == pytest.approx(400.0, abs=0.01)
    assert eye["steady_eye_dfe_off_mv"] == pytest.approx(300.0, abs=0.01)
    expected = reference_eye(read_params(params), 0, 125.0, bits, 20, 275, 50.0, -50.0, False)
    assert eye["lane_eye_ui"] == pytest.approx(expected[1], abs=1e-4)


def test_odd_bits_sample_at_the_odd_phase(model):
    # At 45% duty the odd bits are sampled 6.25 ps early, where the pulse
    # gives 180, 65 and 5 mV one UI apart: their worst class keeps 160 mV.
    corner, binary = model
    params = write_params(corner.folder, PULSE, 0.0, 4, duty_pct=45.0)
    write_result(corner.folder, 125.0, 50)
    bits = prbs7(300)
    eye = modelbench.model_eye(corner, binary, params, bits, 20, 275)
    assert eye["lane_eye_mv"] == pytest.approx(320.0, abs=0.01)
    assert eye["steady_eye_mv"] == pytest.approx(320.0, abs=0.01)


def test_typical_channel_against_the_equations(model):
    corner, binary = model
    params = read_params(TYPICAL)
    peak = int(np.argmax(params["responses"][7]))
    tau = params["start"] + peak * UI_PS / params["per_ui"]
    write_result(corner.folder, tau, 1, boost=7)
    # thr codes +1 and -1 by linear interpolation of the typical table, as the slicer model reads it
    thr = tuple(params["offset"] + np.interp(code, *params["thr"]) - np.interp(0, *params["thr"]) for code in (1, -1))
    bits = prbs7(280)
    eye = modelbench.model_eye(corner, binary, TYPICAL, bits, 0, 279)
    idle = reference_eye(params, 7, tau, bits, 0, 279, thr[0], thr[1], False)
    steady = reference_eye(params, 7, tau, prbs7(127), -1, 253, thr[0], thr[1], True)
    assert eye["lane_eye_mv"] == pytest.approx(idle[0], abs=0.002)
    assert eye["lane_eye_ui"] == pytest.approx(idle[1], abs=1e-4)
    assert eye["steady_eye_mv"] == pytest.approx(steady[0], abs=0.002)
    # the line held at the first bit instead of idle gives another eye, so the test tells them apart
    held = reference_eye(params, 7, tau, np.r_[np.full(40, bits[0]), bits], 40, 319, thr[0], thr[1], False)
    assert abs(held[0] - idle[0]) > 0.5


def test_missing_phase_or_garbled_bits_fail(model):
    corner, binary = model
    params = write_params(corner.folder, PULSE, 0.0, 4)
    write_result(corner.folder, 125.0, 50)
    text = (corner.folder / "model_result.txt").read_text()
    (corner.folder / "model_result.txt").write_text(text.replace("phase_ps = 125.000\n", ""))
    with pytest.raises(SimulationError):
        modelbench.model_eye(corner, binary, params, prbs7(300), 20, 275)
    write_result(corner.folder, 125.0, 50)
    with pytest.raises(SimulationError):
        modelbench.model_eye(corner, binary, params, prbs7(300), 20, 300)
    with pytest.raises(SimulationError):
        modelbench.model_eye(corner, binary, params, np.r_[prbs7(299), 2], 20, 275)


# SETTLING
# The pulse at a quarter of its height gives class levels of 62.5 and 37.5 mV, inside the thr
# table's 127 mV, and with no noise, offset or cal leak the trim settles about code 0.
SMALL_PULSE = [value / 4 for value in PULSE]
WINDOWS = ("thr_settle_window_ns", "trim_settle_window_ns")
SHORT_SETTLE_PATCH = ROOT / "tests" / "faults" / "settle_window_short.patch"


def train_model(corner, binary, params):
    output = modelbench.run_model(corner, binary, [f"+params={params}", f"+result={corner.folder / 'model_result.txt'}"],
                                  "model_run.log")
    return modelbench.parse_figures(output, modelbench.TRAINING_FIGURES + WINDOWS)


# At the default SETTLE_WORDS of 3 the sequencer sums its first word 8 words after its code
# register changes (3 words and 5 of pipeline), and the pins change 2 ns after the register.
# That word left the slice as the demux words given out 9 and 10 ns after the register. A demux
# word leaves once its sixteenth decision is made, and the word sent from 8 ns makes it at
# 8.9375 ns + tau, after 9 ns, so the word given out at 9 ns is the one sent from 7 ns. Its first
# decision is sampled at 7 ns + tau, so at tau 125 and 1025 ps the first counted decision comes
# 5.125 and 6.025 ns after the pins change.
@pytest.mark.parametrize("start_ps, window_ns", [(0.0, 5.125), (900.0, 6.025)])
def test_settle_window_known_answer(model, start_ps, window_ns):
    corner, binary = model
    params = write_params(corner.folder, SMALL_PULSE, start_ps, 4)
    figures = train_model(corner, binary, params)
    assert figures["done"] == 1
    assert figures["phase_ps"] == pytest.approx(start_ps + 125.0)
    assert figures["thr_settle_window_ns"] == pytest.approx(window_ns, abs=1e-3)
    assert figures["trim_settle_window_ns"] == pytest.approx(window_ns, abs=1e-3)


def test_settling_just_inside_the_window_passes(model):
    corner, binary = model
    params = write_params(corner.folder, SMALL_PULSE, 0.0, 4, thr_settle_ns=5.1, trim_settle_ns=5.1)
    assert train_model(corner, binary, params)["done"] == 1


@pytest.mark.parametrize("late, other", [("thr", "trim"), ("trim", "thr")])
def test_settling_beyond_the_window_fails(model, late, other):
    corner, binary = model
    settling = {f"{late}_settle_ns": 5.2, f"{other}_settle_ns": 4.0}
    params = write_params(corner.folder, SMALL_PULSE, 0.0, 4, **settling)
    with pytest.raises(SimulationError):
        train_model(corner, binary, params)
    log = (corner.folder / "model_run.log").read_text()
    assert "counted decisions were made before the DACs settled" in log
    assert f"counted 5.125 ns after a {late} change" in log
    assert f"after a {other} change" not in log


@pytest.mark.parametrize("old, new, message", [
    ("thr_settle_ns 4.0\n", "", "item thr_settle_ns is missing"),
    ("trim_settle_ns 4.0\n", "", "item trim_settle_ns is missing"),
    ("trim_settle_ns 4.0", "trim_settle_ns 4.0ns", "'4.0ns' is not a number"),
    ("thr_settle_ns 4.0", "thr_settle_ns", "0 values where 1 belong"),
    ("thr_settle_ns 4.0", "thr_settle_ns -1", "thr_settle_ns must be positive"),
    ("trim_settle_ns 4.0", "trim_settle_ns 0", "trim_settle_ns must be positive"),
])
def test_missing_or_garbled_settling_fails(model, old, new, message):
    corner, binary = model
    params = write_params(corner.folder, SMALL_PULSE, 0.0, 4)
    text = params.read_text()
    assert old in text
    params.write_text(text.replace(old, new))
    with pytest.raises(SimulationError):
        train_model(corner, binary, params)
    assert message in (corner.folder / "model_run.log").read_text()


def test_planted_short_settle_window_fails(tmp_path, monkeypatch):
    copy = tmp_path / "project"
    for name in ("rtl", "model", "benches"):
        shutil.copytree(ROOT / name, copy / name)
    # inside a repository git apply silently skips paths outside the working directory
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path))
    applied = subprocess.run(["git", "apply", "--verbose", str(SHORT_SETTLE_PATCH)], cwd=copy, env=environment,
                             capture_output=True, text=True)
    assert applied.returncode == 0 and "Applied patch" in applied.stderr and "Skipped" not in applied.stderr
    assert SHORT_SETTLE_PATCH.read_text().startswith("This is a deliberate test bug")

    monkeypatch.setattr(modelbench, "ROOT", copy)
    corner = Corner("tt_0p700v_25c", 0.7, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    binary = modelbench.build_model(corner)
    # the parameters of the known answer at tau 1025 ps, which passes on the design as it stands
    params = write_params(tmp_path, SMALL_PULSE, 900.0, 4)
    with pytest.raises(SimulationError):
        train_model(corner, binary, params)
    log = (tmp_path / "model_run.log").read_text()
    assert "counted decisions were made before the DACs settled" in log
    assert re.search(r"^done = 1$", log, re.MULTILINE)
    windows = [float(value) for value in re.findall(r"^(?:thr|trim)_settle_window_ns = (\S+)$", log, re.MULTILINE)]
    assert len(windows) == 2 and max(windows) < 1.0
