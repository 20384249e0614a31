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


def write_params(folder, response, start_ps, samples_per_ui, limit_mv=1e6, duty_pct=50.0):
    """A parameter file whose thr and trim codes read directly in mV, every boost with one response."""
    lines = ["corner tt_0p700v_25c", f"ui_ps {UI_PS}", f"samples_per_ui {samples_per_ui}",
             f"response_start_ps {start_ps}", f"response_samples {len(response)}"]
    lines += [f"response {boost} " + " ".join(f"{value:.5f}" for value in response) for boost in range(8)]
    lines += [f"limit_mv {limit_mv}", "thr_table 3 -127 -127 0 0 127 127", "trim_table 3 -31 -31 0 0 31 31",
              "slicer_offset_mv 0 0 0 0", "clock_insertion_ps 40", f"clock_duty_pct {duty_pct}", "cal_leak 0",
              "noise_mv 0"]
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
