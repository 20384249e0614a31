import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from agrrx.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("budget", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

BITS = prbs7(127)
STEP = 4                  # samples a UI in the hand-made responses


def params_of(response, limit, duty_pct=50.0):
    responses = np.tile(np.asarray(response, float), (budget.BOOSTS, 1))
    return budget.Params("tt_0p700v_25c", 62.5, STEP, 0.0, responses, limit, [(-127, -250.0), (127, 250.0)],
                         [(-31, -60.0), (31, 60.0)], [0.0] * 4, 45.5, duty_pct, 0.0, 1.0)


def cursor_response(h0, h1, pre=0.0, spread=0.0):
    response = np.zeros(6 * STEP)
    response[2 * STEP] = h0
    response[2 * STEP - 1] = response[2 * STEP + 1] = spread
    response[3 * STEP] = h1
    response[STEP] = pre
    return response


# PULSE RESPONSE AND EYE
def test_class_levels_and_eye_of_main_cursor_and_post_cursor():
    h0, h1, limit = 100.0, 30.0, 200.0
    eye = budget.best_eye(params_of(cursor_response(h0, h1), limit), 0, BITS)
    expected = limit * np.tanh(np.array([-h0 - h1, h0 - h1, -h0 + h1, h0 + h1]) / limit)
    assert eye.index == 2 * STEP
    assert eye.levels == pytest.approx(expected, abs=1e-9)
    assert eye.thr_high == pytest.approx(0.5 * (expected[3] + expected[2]), abs=1e-9)
    assert eye.thr_low == pytest.approx(-eye.thr_high, abs=1e-9)
    # every class sits half of 11 - 10 from its threshold
    assert eye.height_mv == pytest.approx(expected[3] - expected[2], abs=1e-9)
    assert eye.width_ui == pytest.approx(1 / STEP)


def test_linear_levels_carry_the_sign_of_h1():
    eye = budget.best_eye(params_of(cursor_response(100.0, -30.0), 1e6), 0, BITS)
    assert eye.levels == pytest.approx([-70.0, 130.0, -130.0, 70.0], abs=1e-3)
    assert eye.thr_high == pytest.approx(-30.0, abs=1e-3)
    assert eye.thr_low == pytest.approx(30.0, abs=1e-3)
    assert eye.height_mv == pytest.approx(200.0, abs=1e-3)


def test_cursors_at_the_chosen_phase():
    response = cursor_response(100.0, 30.0, pre=-10.0)
    assert budget.cursors(response, 2 * STEP, STEP) == (-10.0, 100.0, 30.0)
    assert budget.cursors(response, 1, STEP) == (0.0, 0.0, 0.0)


def test_phase_and_width_follow_the_open_phases():
    eye = budget.best_eye(params_of(cursor_response(100.0, 0.0, spread=60.0), 1e6), 0, BITS)
    assert eye.index == 2 * STEP
    assert eye.height_mv == pytest.approx(200.0, abs=1e-3)
    assert eye.width_ui == pytest.approx(3 / STEP)


def test_limit_saturates_at_a():
    assert budget.limit(1e4, 250.0) == pytest.approx(250.0)
    assert budget.limit(-1e4, 250.0) == pytest.approx(-250.0)
    assert budget.limit(1.0, 250.0) == pytest.approx(1.0, rel=1e-5)


def test_boost_with_the_largest_eye_is_chosen():
    params = params_of(cursor_response(100.0, 30.0), 200.0)
    params.responses[5] = cursor_response(150.0, 30.0)
    assert budget.budget(params)["boost"] == 5
    assert budget.budget(params, boost=2)["boost"] == 2


# ERROR RATE
def test_error_estimate_is_q_of_distance_over_sigma():
    q3 = math.log10(0.0013498980316301)
    assert budget.log10_error_rate([3.0], [0.0], 1.0, 0.5) == pytest.approx(q3, abs=1e-9)
    assert budget.log10_error_rate([3.0], [2.0], 0.0, 0.5) == pytest.approx(q3, abs=1e-9)
    # noise and jitter add in power: 0.6 and 0.8 make 1.0
    assert budget.log10_error_rate([3.0], [1.6], 0.6, 0.5) == pytest.approx(q3, abs=1e-9)
    assert budget.log10_q(40.0) == pytest.approx(-349.437006459, abs=1e-6)


def test_larger_sigma_gives_a_larger_estimate():
    narrow = budget.log10_error_rate([3.0], [0.0], 1.0, 0.5)
    wide = budget.log10_error_rate([3.0], [0.0], 2.0, 0.5)
    assert wide > narrow
    assert budget.log10_error_rate([3.0], [4.0], 1.0, 0.5) > narrow


def test_error_estimate_is_the_mean_over_bits_in_either_order():
    expected = math.log10(0.5 * (0.0013498980316301 + 2.866515718791939e-07))
    assert budget.log10_error_rate([3.0, 5.0], [0.0, 0.0], 1.0, 0.5) == pytest.approx(expected, abs=1e-9)
    assert budget.log10_error_rate([5.0, 3.0], [0.0, 0.0], 1.0, 0.5) == pytest.approx(expected, abs=1e-9)


def test_error_estimate_refuses_missing_input():
    with pytest.raises(ValueError):
        budget.log10_error_rate([], [], 1.0, 0.5)
    with pytest.raises(ValueError):
        budget.log10_error_rate([3.0], [0.0], 0.0, 0.5)
    with pytest.raises(ValueError):
        budget.log10_error_rate([3.0, 4.0], [0.0], 1.0, 0.5)


def test_error_estimate_uses_each_bits_slope_and_the_duty_error():
    # the main cursor has a neighbour on its early side only, so every bit's slope is -60 a[n] / 2 steps
    response = cursor_response(100.0, 30.0)
    response[2 * STEP - 1] = 60.0
    params = params_of(response, 1e9, duty_pct=40.0)
    eye = budget.best_eye(params, 0, BITS)
    assert eye.index == 2 * STEP
    sigma = math.hypot(budget.NOISE_MV, 60.0 / (2 * 62.5 / STEP) * budget.JITTER_PS)
    # the odd phase samples 12.5 ps early, where every bit lies 24 mV further from its threshold
    even, odd = budget.log10_q(100.0 / sigma), budget.log10_q(124.0 / sigma)
    expected = even + math.log10(0.5 * (1.0 + 10.0 ** (odd - even)))
    assert budget.bit_errors_log10(params, eye, BITS) == pytest.approx(expected, abs=1e-6)


def test_scientific_reaches_past_a_float():
    assert budget.scientific(math.log10(2.5e-3)) == "2.50e-3"
    assert budget.scientific(-4280.55) == "2.82e-4281"


# ENERGY AND LATENCY
def test_energy_of_a_known_current():
    assert budget.energy_pj_per_bit([1000.0], 0.7, 16.0) == pytest.approx(0.04375)
    assert budget.energy_pj_per_bit([300.0, 700.0], 0.7, 16.0) == pytest.approx(0.04375)


def test_latency_of_the_staggered_demux_clocks():
    demux = {"ck4": 275.0, "ck2": 610.0, "ck1": 1195.0}
    # odd bit sampled 108 ps after the source edge, retimed at 178.3, then ck4 96.7 later, ck2 and ck1
    # each 85 ps after, and 24 ps to the output: 361 ps after 15 UI
    assert budget.latency_ps(62.5, 45.5, 7.8, demux, 24.0) == pytest.approx(937.5 + 361.0)
    # a retiming latch that misses its ck4 edge costs one ck4 edge spacing
    assert budget.latency_ps(62.5, 45.5, 7.8 + 125.0, demux, 24.0) == pytest.approx(937.5 + 361.0 + 125.0)
    together = {"ck4": 275.0, "ck2": 275.0, "ck1": 275.0}
    assert budget.latency_ps(62.5, 45.5, 7.8, together, 24.0) > 937.5 + 361.0 + 200.0


# PARAMETER FILE
def parameter_text(samples=8):
    response = " ".join(["0.5"] * samples)
    lines = ["# agrrx model parameters", "corner tt_0p700v_25c", "ui_ps 62.5", "samples_per_ui 4",
             "response_start_ps 1500.0  # after the symbol starts", f"response_samples {samples}"]
    lines += [f"response {boost} {response}" for boost in range(8)]
    lines += ["limit_mv 262.0", "thr_table 3 -127 -250.1 0 0.4 127 251.3", "trim_table 2 -31 -64.0 31 63.9",
              "slicer_offset_mv 0.4 0.4 0.4 0.4", "clock_insertion_ps 45.5", "clock_duty_pct 49.84",
              "cal_leak 0.0", "noise_mv 1.0"]
    return "\n".join(lines) + "\n"


def test_parameter_file_reads(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(parameter_text())
    params = budget.read_params(path)
    assert params.responses.shape == (8, 8)
    assert params.thr_table[-1] == (127, 251.3)
    assert params.clock_duty_pct == 49.84


@pytest.mark.parametrize("old, new", [
    ("noise_mv 1.0\n", ""),
    ("response 3 ", "# response 3 "),
    ("limit_mv 262.0", "limit_mv 26x.0"),
    ("limit_mv 262.0", "limit_mv nan"),
    ("clock_duty_pct 49.84", "clock_duty_pct 49.84 50"),
    ("ui_ps 62.5", "ui_ps"),
    ("response 5 0.5 ", "response 5 "),
    ("thr_table 3", "thr_table 4"),
    ("cal_leak 0.0", "cal_leak 0.0\ncal_leak 0.0"),
    ("cal_leak 0.0", "cal_leakage 0.0"),
    ("noise_mv 1.0\n", "noise_mv 1.0\nresponse 7" + " 0.5" * 8 + "\n"),
])
def test_parameter_file_with_a_missing_or_garbled_item_raises(tmp_path, old, new):
    text = parameter_text()
    assert old in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        budget.read_params(path)


def test_budget_of_the_typical_case_file():
    params = budget.read_params(ROOT / "tests" / "cases" / "model_tt.txt")
    chosen = budget.budget(params)
    assert chosen["inner_eye_mv"] > 0
    for boost in range(budget.BOOSTS):
        assert budget.budget(params, boost)["inner_eye_mv"] <= chosen["inner_eye_mv"]
    assert chosen["latency_floor_ns"] == pytest.approx(0.9375)
    assert chosen["energy_pj_per_bit"] == pytest.approx(0.130)
