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
                         [(-63, -60.0), (63, 60.0)], [0.0] * 4, 45.5, duty_pct, 0.0, 1.0, 0.125, 0.5)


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
DEMUX = {"ck4": 275.0, "ck2": 610.0, "ck1": 1195.0}


def test_energy_of_a_known_current():
    assert budget.energy_pj_per_bit([1000.0], 0.7, 16.0) == pytest.approx(0.04375)
    assert budget.energy_pj_per_bit([300.0, 700.0], 0.7, 16.0) == pytest.approx(0.04375)


def test_demux_level_takes_either_edge_and_launches_on_the_rising_edge():
    # edges every 125 ps from a rising edge at 25 ps, 10 ps of setup, 20 ps to the output
    assert budget.demux_level(0.0, 25.0, 250.0, 10.0, 20.0) == pytest.approx(45.0)
    # taken on the falling edge at 150 ps, out after the rising edge at 275 ps
    assert budget.demux_level(30.0, 25.0, 250.0, 10.0, 20.0) == pytest.approx(295.0)
    # taken on the rising edge at 275 ps itself
    assert budget.demux_level(141.0, 25.0, 250.0, 10.0, 20.0) == pytest.approx(295.0)
    assert budget.demux_level(266.0, 25.0, 250.0, 10.0, 20.0) == pytest.approx(545.0)


def test_latency_of_the_staggered_demux_clocks():
    # pairs 0 to 6 leave level 3 after the ck1 edge at 1195 ps; pair 6's odd bit is
    # sampled at 857.5 ps, so the word's first bit takes 15 UI + 60 + 357.5 ps
    latency = budget.latency_ps(62.5, 45.0, 8.0, DEMUX, [20.0, 20.0, 20.0], 10.0, 60.0)
    assert latency == pytest.approx(937.5 + 60.0 + 357.5)
    # a retiming latch that misses its ck4 edge moves every pair one ck4 edge later
    late = budget.latency_ps(62.5, 45.0, 8.0 + 125.0, DEMUX, [20.0, 20.0, 20.0], 10.0, 60.0)
    assert late != pytest.approx(latency)
    together = {"ck4": 275.0, "ck2": 275.0, "ck1": 275.0}
    assert budget.latency_ps(62.5, 45.0, 8.0, together, [20.0, 20.0, 20.0], 10.0, 60.0) > latency + 100.0


# RUN FOLDERS
BLOCK_LOGS = {
    "frontend": ("run.log", "front_current_ma = 1.000000e+00\nvcm_v = 4.499300e-01\n"),
    "dfe": ("run.log", "pdfe_uw = 300\nbias_current_ua = 100\ndac_units = 224\ndac_current_ua = 112\n"
                       "retime_ps_even = 8\nretime_ps_odd = 8\n"),
    "clock": ("run.log", "power_uw = 200\ninsertion_ps = 45\nclock_current = -2.9e-04 from= 5e-09 to= 7e-09\n"),
    "demux": ("command.log", "demux_current_ua = 50\nsetup_ps = 10\nclk_to_q_ps_l1 = 20\nclk_to_q_ps_l2 = 20\n"
                             "clk_to_q_ps_l3 = 20\n"),
    "model": ("command.log", "boost = 7\nphase_ps = 2071.25\nthr_eh = 3\nthr_el = -1\nthr_oh = 2\nthr_ol = -2\n"),
    "channel": ("post.log", "loss_db = 14.2\nflight_ns = 2.0000\n"),
    "lane": ("command.log", "energy_pj = 0.0635\nlatency_ns = 1.25\n"),
}


def write_runs(folder, logs=BLOCK_LOGS, vdd="0.7", name="tt_0p700v_25c"):
    for bench, (log, text) in logs.items():
        run = folder / "spec" / bench / name
        run.mkdir(parents=True, exist_ok=True)
        (run / log).write_text("Note: No compatibility mode selected!\n" + text)
        header = "header.spice" if log == "command.log" else "run.sp"
        if log == "post.log":
            (run / "run.log").write_text("step_delay_ns = 2.0402\n")
        (run / header).write_text(f"* run\n.param vdd={vdd}\n.param rfactor=1.0\n")
    return folder


def test_energy_and_latency_from_block_runs(tmp_path):
    figures = budget.block_budget([write_runs(tmp_path)])
    # 0.7 V: bias 70, front end 630, dfe 300 less 78.4 of DAC at 224 units, 8 units
    # at 0.5 uA put back (2.8), clock path 200, two demuxes 70 uW
    assert figures["power_uw_bias"] == pytest.approx(70.0)
    assert figures["power_uw_front_end"] == pytest.approx(630.0)
    assert figures["power_uw_slicers_latches"] == pytest.approx(221.6)
    assert figures["power_uw_thr_dac"] == pytest.approx(2.8)
    assert figures["power_uw_demux"] == pytest.approx(70.0)
    assert figures["budget_energy_pj"] == pytest.approx(1194.4 / 16e3)
    assert figures["lane_energy_pj"] == pytest.approx(0.0635)
    assert figures["energy_difference_pct"] == pytest.approx(100 * (1194.4 / 16e3 / 0.0635 - 1))
    # 2071.25 ps from the symbol's start, less 2 ns of flight and half the 20 ps edge
    assert figures["pads_to_sample_ps"] == pytest.approx(61.25)
    assert figures["budget_latency_ns"] == pytest.approx((937.5 + 61.25 + 357.5) / 1e3)
    assert figures["latency_difference_pct"] == pytest.approx(100 * (1.35625 / 1.25 - 1))


def test_runs_may_sit_in_several_folders_and_carry_their_setting(tmp_path):
    logs = dict(BLOCK_LOGS)
    lane = {"lane": logs.pop("lane")}
    write_runs(tmp_path / "blocks", logs)
    write_runs(tmp_path / "lane", lane, name="tt_0p700v_25c_wirefactor_1.0")
    figures = budget.block_budget([tmp_path / "blocks", tmp_path / "lane"])
    assert figures["budget_energy_pj"] == pytest.approx(1194.4 / 16e3)


@pytest.mark.parametrize("even, odd", [(8.0, 100.0), (100.0, 8.0)])
def test_the_slower_retimed_stream_sets_the_latency(tmp_path, even, odd):
    logs = dict(BLOCK_LOGS)
    logs["dfe"] = ("run.log", f"pdfe_uw = 300\nbias_current_ua = 100\ndac_units = 224\ndac_current_ua = 112\n"
                              f"retime_ps_even = {even}\nretime_ps_odd = {odd}\n")
    figures = budget.block_budget([write_runs(tmp_path, logs)])
    expected = budget.latency_ps(62.5, 45.0, 100.0, DEMUX, [20.0, 20.0, 20.0], 10.0, 61.25)
    assert figures["retime_ps"] == 100.0
    assert figures["budget_latency_ns"] == pytest.approx(expected / 1e3)
    assert expected != pytest.approx(937.5 + 61.25 + 357.5)


@pytest.mark.parametrize("bench, old, new", [
    ("clock", "power_uw = 200\n", ""),
    ("clock", "power_uw = 200", "power_uw = nan"),
    ("clock", "power_uw = 200", "power_uw = 2x0"),
    ("clock", "power_uw = 200", "power_uw ="),
    ("dfe", "retime_ps_odd = 8\n", "retime_ps_odd = 8\nretime_ps_odd = 9\n"),
    ("model", "phase_ps", "phase"),
    ("channel", "flight_ns = 2.0000", "flight_ns = 2.0000 ns"),
    ("lane", "energy_pj = 0.0635", "energy_pj = 0"),
    ("dfe", "bias_current_ua = 100", "bias_current_ua = 1000"),
    ("dfe", "dac_units = 224", "dac_units = 0"),
    ("dfe", "dac_current_ua = 112", "dac_current_ua = 500"),
    ("model", "thr_ol = -2\n", ""),
    ("channel", "loss_db = 14.2", "flight_ns = 2.0"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, bench, old, new):
    logs = dict(BLOCK_LOGS)
    log, text = logs[bench]
    assert old in text
    logs[bench] = (log, text.replace(old, new, 1))
    with pytest.raises(budget.BudgetError):
        budget.block_budget([write_runs(tmp_path, logs)])


def test_the_channel_run_comes_from_typical_at_every_corner(tmp_path):
    logs = dict(BLOCK_LOGS)
    channel = {"channel": logs.pop("channel")}
    write_runs(tmp_path, logs, vdd="0.665", name="ss_0p665v_125c")
    write_runs(tmp_path, channel)
    figures = budget.block_budget([tmp_path], "ss_0p665v_125c")
    assert figures["vdd"] == 0.665
    assert figures["power_uw_bias"] == pytest.approx(66.5)
    write_runs(tmp_path / "no_channel", logs, vdd="0.665", name="ss_0p665v_125c")
    with pytest.raises(budget.BudgetError, match="channel"):
        budget.block_budget([tmp_path / "no_channel"], "ss_0p665v_125c")


def test_a_missing_run_or_log_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no run of bench"):
        budget.block_budget([tmp_path / "nothing"])
    logs = dict(BLOCK_LOGS)
    del logs["demux"]
    with pytest.raises(budget.BudgetError, match="demux"):
        budget.block_budget([write_runs(tmp_path / "no_demux", logs)])
    folder = write_runs(tmp_path / "no_log")
    (folder / "spec/clock/tt_0p700v_25c/run.log").unlink()
    with pytest.raises(budget.BudgetError, match="holds no"):
        budget.block_budget([folder])
    folder = write_runs(tmp_path / "deck_log")
    (folder / "spec/clock/tt_0p700v_25c/run.log").write_text("Note: no figures\n")
    with pytest.raises(budget.BudgetError, match="print no power_uw, insertion_ps"):
        budget.block_budget([folder])


def test_a_run_found_twice_or_at_another_supply_fails(tmp_path):
    folder = write_runs(tmp_path / "twice")
    write_runs(folder, {"clock": BLOCK_LOGS["clock"]}, name="tt_0p700v_25c_wirefactor_1.0")
    with pytest.raises(budget.BudgetError, match="more than once"):
        budget.block_budget([folder])
    folder = write_runs(tmp_path / "supply")
    write_runs(folder, {"demux": BLOCK_LOGS["demux"]}, vdd="0.665")
    with pytest.raises(budget.BudgetError, match="different supplies"):
        budget.block_budget([folder])


# PARAMETER FILE
def parameter_text(samples=8):
    response = " ".join(["0.5"] * samples)
    lines = ["# agrrx model parameters", "corner tt_0p700v_25c", "ui_ps 62.5", "samples_per_ui 4",
             "response_start_ps 1500.0  # after the symbol starts", f"response_samples {samples}"]
    lines += [f"response {boost} {response}" for boost in range(8)]
    lines += ["limit_mv 262.0", "thr_table 3 -127 -250.1 0 0.4 127 251.3", "trim_table 2 -63 -64.0 63 63.9",
              "slicer_offset_mv 0.4 0.4 0.4 0.4", "clock_insertion_ps 45.5", "clock_duty_pct 49.84",
              "cal_leak 0.0", "noise_mv 1.0", "thr_settle_ns 0.125", "trim_settle_ns 0.5"]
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
    ("thr_settle_ns 0.125\n", ""),
    ("trim_settle_ns 0.5", "trim_settle_ns 0.5x"),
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
