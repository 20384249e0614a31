import numpy as np
import pytest

from agrrx import lane
from agrrx.prbs import prbs7

UI = lane.UI
VDD = 0.7


def nrz(t, bits, start, delay, low, high, ramp=2e-12):
    """Linear-edged NRZ of bits, bit k from start + delay + k*UI."""
    index = np.floor((t - start - delay) / UI).astype(int)
    inside = (index >= 0) & (index < bits.size)
    value = np.where(inside, bits[np.clip(index, 0, bits.size - 1)], bits[0])
    level = np.where(value == 1, high, low)
    return level


def synthetic_lane(latency=1.3e-9, flight=2.0e-9, flips=(), current=2e-3, h0=0.2, h1=0.05):
    bits = prbs7(lane.LANE_BITS)
    start = 0.2e-9
    tstop = start + bits.size * UI + 4.5e-9
    t = np.arange(0, tstop, 1e-12)
    half = lane.TX_EDGE / 2
    pad = nrz(t, bits, start, flight + half, -0.1, 0.1)
    symbols = 2.0 * bits - 1.0
    history = np.r_[symbols[0], symbols[:-1]]
    index = np.clip(np.floor((t - start - flight - 30e-12) / UI).astype(int), 0, bits.size - 1)
    slicer = h0 * symbols[index] + h1 * history[index]

    tcq, word_first = 40e-12, -20
    first_edge = latency - tcq + start + word_first * UI + half + flight
    edges = first_edge + np.arange(-2, 40) * 16 * UI
    edges = edges[(edges > 0) & (edges < tstop)]
    clock = np.zeros_like(t)
    for edge in edges:
        clock[(t >= edge) & (t < edge + 8 * UI)] = VDD
    # retimed streams change 54 ps after each CLK edge; ck4 edges come 60 ps later
    period = 2 * UI
    slots = np.floor((t - 54e-12) / period).astype(int)
    stream = prbs7(int(slots.max()) + 2)
    even = VDD * stream[np.clip(slots, 0, None)]
    odd = VDD * (1 - stream[np.clip(slots, 0, None)])
    ck4 = np.where(np.floor((t - 114e-12) / period).astype(int) % 2 == 0, VDD, 0.0)
    table = {"time": t, "v(padp)": pad / 2, "v(padn)": -pad / 2,
             "v(xrx.even)": even, "v(xrx.odd)": odd, "v(ck4)": ck4,
             "v(xrx.sp)": 0.5 + slicer / 2, "v(xrx.sn)": 0.5 - slicer / 2,
             "v(ck1)": clock, "i(vdd)": np.full_like(t, -current)}
    words = {}
    for m, edge in enumerate(edges):
        word = 16 * (m + int(round((edges[0] - first_edge) / (16 * UI)))) + word_first
        words[edge] = [bits[word + i] if 0 <= word + i < bits.size else 0 for i in range(16)]
    for i in range(16):
        d = np.zeros_like(t)
        q = np.zeros_like(t)
        for m, edge in enumerate(edges):
            d[t >= edge + tcq] = VDD * words[edge][i]
            if m > 0:
                captured = words[edges[m - 1]][i]
                if (m, i) in flips:
                    captured ^= 1
                q[t >= edge + 50e-12] = VDD * (1 - captured)
        table[f"v(d{i})"] = d
        table[f"v(qn{i})"] = q
    return table, bits, start


def test_judge_lane_known_answers():
    table, bits, start = synthetic_lane()
    figures = lane.judge_lane(table, bits, start, VDD, 0.05, -0.05)
    assert figures["errors"] == 0
    assert 300 <= figures["bits"] <= lane.LANE_BITS
    assert figures["latency_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["flight_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["inner_eye_mv"] == pytest.approx(400, abs=1)
    assert figures["inner_eye_ui"] == pytest.approx(1.0, abs=0.05)
    assert figures["energy_pj"] == pytest.approx(0.7 * 2e-3 / 16e9 * 1e12, rel=1e-3)
    assert figures["level1_after_change_ps_min"] == pytest.approx(60, abs=1.5)
    assert figures["level1_after_change_ps_max"] == pytest.approx(60, abs=1.5)


def test_judge_lane_counts_errors_and_moves_with_latency():
    table, bits, start = synthetic_lane(latency=1.7e-9, flips={(10, 3), (12, 15)})
    figures = lane.judge_lane(table, bits, start, VDD, 0.05, -0.05)
    assert figures["errors"] == 2
    assert figures["latency_ns"] == pytest.approx(1.7, abs=0.005)


def test_judge_lane_eye_against_offset_thresholds():
    table, bits, start = synthetic_lane()
    figures = lane.judge_lane(table, bits, start, VDD, 0.10, -0.05)
    assert figures["inner_eye_mv"] == pytest.approx(300, abs=1)


def test_judge_lane_missing_vector_fails():
    table, bits, start = synthetic_lane()
    del table["v(ck1)"]
    with pytest.raises(KeyError):
        lane.judge_lane(table, bits, start, VDD, 0.05, -0.05)


def test_code_bits_sign_magnitude():
    assert lane.code_bits(5, 6) == [0, 0, 0, 1, 0, 1]
    assert lane.code_bits(-5, 6) == [1, 0, 0, 1, 0, 1]
    assert lane.code_bits(-127, 8) == [1] * 8
    with pytest.raises(ValueError):
        lane.code_bits(32, 6)
    assert lane.boost_bits(6) == [1, 1, 0]
    with pytest.raises(ValueError):
        lane.boost_bits(8)


CODES = [-20, -16, -12, 0, 12, 16, 20]


def ramp_table(thresholds, cycles=200, span=0.3):
    period = 2 * UI
    t = np.arange(0, (cycles + 1) * period, 0.5e-12)
    ramp = -span + 2 * span * t / t[-1]
    clock = np.where((t % period) < period / 2, VDD, 0.0)
    table = {"time": t, "v(isp)": 0.5 + ramp / 2, "v(isn)": 0.5 - ramp / 2, "v(clk)": clock}
    rising = np.arange(1, cycles + 1) * period
    for index, code in enumerate(CODES):
        q = np.zeros_like(t)
        decision_input = np.interp(rising, t, ramp)
        for edge, value in zip(rising, decision_input):
            q[t >= edge + 20e-12] = VDD if value > thresholds[code] else 0.0
        table[f"v(q{index})"] = q
    return table


def test_thresholds_from_ramp_and_code_choice():
    truth = {code: 0.003 * code + 0.002 for code in CODES}
    found = lane.thresholds_from_ramp(ramp_table(truth), CODES, VDD)
    step = 0.6 / 200
    for code in CODES:
        assert found[code] == pytest.approx(truth[code], abs=step)
    code, level = lane.code_for(0.050, found)
    assert code == pytest.approx(16, abs=1)
    code, level = lane.code_for(-0.050, found)
    assert code == pytest.approx(-17, abs=1)


def test_thresholds_outside_the_ramp_fail():
    truth = {code: 0.003 * code for code in CODES}
    truth[20] = 0.5
    with pytest.raises(ValueError):
        lane.thresholds_from_ramp(ramp_table(truth), CODES, VDD)


def test_threshold_codes_bracket_both_signs():
    assert lane.threshold_codes(0.048) == [-18, -16, -14, 0, 14, 16, 18]
    assert lane.threshold_codes(-0.048) == [-18, -16, -14, 0, 14, 16, 18]
    assert lane.threshold_codes(0.0) == [-2, 0, 2]


def test_code_for_rejects_a_non_monotonic_dac():
    with pytest.raises(ValueError):
        lane.code_for(0.05, {0: 0.0, 8: 0.03, 16: 0.02})


def test_predicted_eye_of_a_two_tap_response():
    spu = lane.SAMPLES_PER_UI
    response = np.zeros(lane.RESPONSE_UI * spu)
    response[10 * spu:11 * spu] = 0.2
    response[11 * spu:12 * spu] = 0.05
    height, phase, h1 = lane.predicted_eye(response, prbs7(127))
    assert h1 == pytest.approx(0.05)
    assert height == pytest.approx(0.4)
    assert 10 * UI <= phase < 11 * UI


def test_response_from_pulse_is_half_the_difference():
    t = np.arange(0, 8e-9, 1e-12)
    start = 3e-9
    base = 0.1 * np.sin(t * 1e9)
    bump = np.where((t > start + 2e-9) & (t < start + 2e-9 + UI), 0.3, 0.0)
    table = {"time": t, "v(spa)": 0.5 + base / 2 + bump / 2, "v(sna)": 0.5 - base / 2 - bump / 2,
             "v(spb)": 0.5 + base / 2, "v(snb)": 0.5 - base / 2}
    response = lane.response_from_pulse(table, start)
    spu = lane.SAMPLES_PER_UI
    assert response.max() == pytest.approx(0.15, abs=1e-9)
    assert np.argmax(response) == pytest.approx(32 * spu + 1, abs=1)
    assert np.allclose(response[:31 * spu], 0.0)


def test_response_from_pulse_needs_the_whole_response():
    t = np.arange(0, 4e-9, 1e-12)
    table = {"time": t, "v(spa)": t * 0, "v(sna)": t * 0, "v(spb)": t * 0, "v(snb)": t * 0}
    with pytest.raises(ValueError):
        lane.response_from_pulse(table, 3e-9)
