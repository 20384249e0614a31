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


def synthetic_lane(latency=1.3e-9, flight=2.0e-9, flips=(), current=2e-3, h0=0.2, h1=0.05, tail=4.5e-9):
    bits = prbs7(lane.LANE_BITS)
    start = 0.2e-9
    tstop = start + bits.size * UI + tail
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
        for m, edge in enumerate(edges):
            value = words[edge][i]
            if (m, i) in flips:
                value ^= 1
            d[t >= edge + tcq] = VDD * value
        table[f"v(d{i})"] = d
    return table, bits, start


def test_judge_lane_known_answers():
    table, bits, start = synthetic_lane()
    figures = lane.judge_lane(table, bits, start, VDD, 0.05, -0.05)
    assert figures["errors"] == 0
    assert lane.LEAST_BITS <= figures["bits"] <= lane.LANE_BITS
    assert figures["latency_ns"] == pytest.approx(1.3, abs=0.005)
    assert figures["flight_ns"] == pytest.approx(2.0, abs=0.005)
    assert figures["inner_eye_mv"] == pytest.approx(400, abs=1)
    assert figures["inner_eye_ui"] == pytest.approx(1.0, abs=0.05)
    assert figures["energy_pj"] == pytest.approx(0.7 * 2e-3 / 16e9 * 1e12, rel=1e-3)
    assert figures["level1_after_change_ps_min"] == pytest.approx(60, abs=1.5)
    assert figures["level1_after_change_ps_max"] == pytest.approx(60, abs=1.5)
    assert figures["gearbox_hold_ps"] == pytest.approx(40, abs=1.5)
    assert figures["gearbox_setup_ps"] == pytest.approx(960, abs=1.5)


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


def test_judge_lane_eye_with_the_dfe_off():
    table, bits, start = synthetic_lane(h0=0.2, h1=0.05)
    figures = lane.judge_lane(table, bits, start, VDD, 0.05, -0.05)
    # against zero the worst bits sit at h0 - h1 either side
    assert figures["inner_eye_dfe_off_mv"] == pytest.approx(300, abs=1)
    assert figures["inner_eye_mv"] == pytest.approx(400, abs=1)


def test_model_error_in_both_orders():
    assert lane.model_error_pct(300.0, 250.0) == pytest.approx(20.0)
    assert lane.model_error_pct(250.0, 300.0) == pytest.approx(100 * 50 / 300)
    with pytest.raises(ValueError):
        lane.model_error_pct(100.0, 0.0)


def test_level1_margin_from_the_lane_times():
    table, bits, start = synthetic_lane()
    figures = lane.judge_lane(table, bits, start, VDD, 0.05, -0.05)
    # the synthetic ck4 edges come 60 ps after every change
    result = lane.level1_figures(figures, 10e-12, 2e-12)
    assert result["level1_setup_required_ps"] == pytest.approx(10.0)
    assert result["level1_hold_required_ps"] == pytest.approx(2.0)
    assert result["level1_margin_ps"] == pytest.approx(50.0, abs=1.5)
    # with a long hold the later side limits
    assert lane.level1_figures(figures, 10e-12, 60e-12)["level1_margin_ps"] == pytest.approx(5.0, abs=1.5)


def test_level1_margin_against_the_stated_requirement():
    figures = {"level1_after_change_ps_min": 20.0, "level1_after_change_ps_max": 109.0}
    result = lane.level1_figures(figures)
    assert result["level1_setup_required_ps"] == pytest.approx(1e12 * lane.demux.LEVEL1_SETUP)
    assert result["level1_hold_required_ps"] == pytest.approx(1e12 * lane.demux.LEVEL1_HOLD)
    expected = min(20.0 - 1e12 * lane.demux.LEVEL1_SETUP, 125.0 - 109.0 - 1e12 * lane.demux.LEVEL1_HOLD)
    assert result["level1_margin_ps"] == pytest.approx(expected)
    with pytest.raises(KeyError):
        lane.level1_figures({"level1_after_change_ps_min": 20.0})


def test_judge_lane_on_a_record_as_long_as_the_deck():
    # the deck's tail must leave the flight search and the last word inside the record
    table, bits, start = synthetic_lane(latency=1.31e-9, flight=2.03e-9, tail=lane.TAIL)
    figures = lane.judge_lane(table, bits, start, VDD, 0.05, -0.05)
    assert figures["errors"] == 0
    assert figures["bits"] >= lane.LEAST_BITS
    assert figures["last_bit"] == lane.LANE_BITS - 1


def test_judge_lane_short_record_fails_the_flight_search():
    table, bits, start = synthetic_lane(latency=1.31e-9, flight=2.03e-9, tail=lane.TAIL)
    # the search needs a whole PRBS7 period that arrives inside the record at the longest flight
    end = start + lane.FLIGHT_SEARCH + 120 * UI
    short = {name: values[table["time"] <= end] for name, values in table.items()}
    with pytest.raises(ValueError, match="flight"):
        lane.judge_lane(short, bits, start, VDD, 0.05, -0.05)
