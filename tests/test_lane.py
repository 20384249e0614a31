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


def square(t, first_rise, period, ramp=10e-12):
    """Clock of 50% duty whose rising edges cross VDD/2 at first_rise + m period."""
    phase = np.mod(t - first_rise + ramp / 2, period)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((period / 2 + ramp - phase) / ramp, 0, 1)
    return VDD * np.minimum(rise, fall)


def synthetic_lane(latency=1.3e-9, flight=2.0e-9, flips=(), current=2e-3, h0=0.2, h1=0.05, tail=4.5e-9,
                   centre=2.04e-9, clock_phase=2.04e-9, clkb_late=0.0):
    """A lane record whose slicer input peaks centre after each bit starts, blended linearly between bits.

    CLK rises clock_phase after each even bit starts and CLKB one UI later plus clkb_late.
    """
    bits = prbs7(lane.LANE_BITS)
    start = lane.TX_START
    tstop = start + bits.size * UI + tail
    # every peak and clock edge falls on the half-picosecond grid
    t = np.arange(0, tstop, 0.5e-12)
    half = lane.TX_EDGE / 2
    pad = nrz(t, bits, start, flight + half, -0.1, 0.1)
    symbols = 2.0 * bits - 1.0
    history = np.r_[0.0, symbols[:-1]]
    peaks = start + np.arange(bits.size) * UI + centre
    slicer = np.interp(t, peaks, h0 * symbols + h1 * history)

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
             "v(xrx.clk)": square(t, start + clock_phase, period),
             "v(xrx.clkb)": square(t, start + clock_phase + UI + clkb_late, period),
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


def judge(table, bits, start, thr_high=0.05, thr_low=-0.05, phase=2.04e-9):
    figures, _ = lane.judge_lane(table, bits, start, VDD, thr_high, thr_low, phase)
    return figures


def test_judge_lane_known_answers():
    table, bits, start = synthetic_lane()
    figures = judge(table, bits, start)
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
    # the scan's 1 ps grid starts at the measured flight, so it misses the sharp peak by up to 0.5 ps
    assert figures["best_eye_mv"] == pytest.approx(400, abs=7)
    assert figures["best_phase_ps"] == pytest.approx(2040, abs=0.6)
    assert figures["phase_error_ui"] == pytest.approx(0, abs=0.01)
    assert figures["sampling_offset_even_ps"] == pytest.approx(0, abs=0.1)
    assert figures["sampling_offset_odd_ps"] == pytest.approx(0, abs=0.1)
    assert figures["first_bit"] == lane.HISTORY_BITS


# With the clock 10 ps off the peak every bit is sampled at a blend of 0.84 of
# its own level and 0.16 of its neighbour's, so the worst class keeps
# h0 (1 - 2 x 0.16) = 136 mV of its 200 mV margin.
@pytest.mark.parametrize("shift", [10e-12, -10e-12])
def test_eye_at_the_sampling_instant_against_the_best_phase(shift):
    table, bits, start = synthetic_lane(clock_phase=2.04e-9 + shift)
    figures = judge(table, bits, start, phase=2.04e-9 + shift)
    assert figures["inner_eye_mv"] == pytest.approx(272, abs=1)
    # the scan's 1 ps grid starts at the measured flight, so it misses the sharp peak by up to 0.5 ps
    assert figures["best_eye_mv"] == pytest.approx(400, abs=7)
    assert figures["best_phase_ps"] == pytest.approx(2040, abs=0.6)
    assert figures["phase_error_ui"] == pytest.approx(10 / 62.5, abs=0.01)
    # the opening spans half a UI either side of the peak, so it stays one UI wide about the instant
    assert figures["inner_eye_ui"] == pytest.approx(1.0, abs=0.02)


def test_eye_follows_the_clock_not_the_phase_asked_for():
    # the clock path is 10 ps slower than the model says: the bits are sampled late
    table, bits, start = synthetic_lane(clock_phase=2.05e-9)
    figures = judge(table, bits, start, phase=2.04e-9)
    assert figures["sampling_offset_even_ps"] == pytest.approx(10, abs=0.1)
    assert figures["sampling_offset_odd_ps"] == pytest.approx(10, abs=0.1)
    assert figures["inner_eye_mv"] == pytest.approx(272, abs=1)
    assert figures["phase_error_ui"] == pytest.approx(0, abs=0.01)


def test_odd_bits_take_clkb():
    # only CLKB is late, by 5 ps: the odd bits keep 0.84 of their 200 mV margin
    table, bits, start = synthetic_lane(clkb_late=5e-12)
    figures = judge(table, bits, start)
    assert figures["sampling_offset_even_ps"] == pytest.approx(0, abs=0.1)
    assert figures["sampling_offset_odd_ps"] == pytest.approx(5, abs=0.1)
    assert figures["inner_eye_mv"] == pytest.approx(336, abs=1)


def test_a_missing_or_stopped_clock_fails():
    table, bits, start = synthetic_lane()
    del table["v(xrx.clkb)"]
    with pytest.raises(KeyError):
        judge(table, bits, start)
    table, bits, start = synthetic_lane()
    table["v(xrx.clk)"] = np.where(table["time"] < 8e-9, table["v(xrx.clk)"], 0.0)
    with pytest.raises(ValueError, match="no clock edge"):
        judge(table, bits, start)


def test_first_compared_bit_before_the_settle_fails():
    table, bits, start = synthetic_lane()
    with pytest.raises(ValueError, match="settle"):
        lane.judge_lane(table, bits, start, VDD, 0.05, -0.05, 2.04e-9, first_compared=8)


def test_judge_lane_counts_errors_and_moves_with_latency():
    table, bits, start = synthetic_lane(latency=1.7e-9, flips={(10, 3), (12, 15)})
    figures = judge(table, bits, start)
    assert figures["errors"] == 2
    assert figures["latency_ns"] == pytest.approx(1.7, abs=0.005)


def test_judge_lane_eye_against_offset_thresholds():
    table, bits, start = synthetic_lane()
    figures = judge(table, bits, start, 0.10, -0.05)
    assert figures["inner_eye_mv"] == pytest.approx(300, abs=1)


def test_judge_lane_missing_vector_fails():
    table, bits, start = synthetic_lane()
    del table["v(ck1)"]
    with pytest.raises(KeyError):
        judge(table, bits, start)


def test_judge_lane_eye_with_the_dfe_off():
    table, bits, start = synthetic_lane(h0=0.2, h1=0.05)
    figures = judge(table, bits, start)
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
    figures = judge(table, bits, start)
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
    figures = judge(table, bits, start)
    assert figures["errors"] == 0
    assert figures["bits"] >= lane.LEAST_BITS
    assert figures["last_bit"] == lane.LANE_BITS - 1


def test_judge_lane_short_record_fails_the_flight_search():
    table, bits, start = synthetic_lane(latency=1.31e-9, flight=2.03e-9, tail=lane.TAIL)
    # the search needs a whole PRBS7 period that arrives inside the record at the longest flight
    end = start + lane.FLIGHT_SEARCH + 120 * UI
    short = {name: values[table["time"] <= end] for name, values in table.items()}
    with pytest.raises(ValueError, match="flight"):
        judge(short, bits, start)


def test_model_figures_against_the_transistors_and_the_steady_state():
    eye = {"lane_eye_mv": 90.0, "lane_eye_ui": 0.7, "lane_eye_dfe_off_mv": 60.0, "lane_eye_dfe_off_ui": 0.6,
           "steady_eye_mv": 100.0, "steady_eye_ui": 0.72, "steady_eye_dfe_off_mv": 64.0}
    figures = lane.model_figures(eye, 75.0)
    assert figures["model_eye_mv"] == 90.0
    assert figures["model_steady_eye_mv"] == 100.0
    assert figures["model_steady_eye_dfe_off_mv"] == 64.0
    assert figures["model_history_pct"] == pytest.approx(-10.0)
    assert figures["model_error_pct"] == pytest.approx(20.0)
    assert lane.history_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        lane.history_pct(50.0, 0.0)
    del eye["steady_eye_mv"]
    with pytest.raises(KeyError):
        lane.model_figures(eye, 75.0)


def ac_table(loss_db, points=161, top=16e9):
    freq = np.linspace(0, top, points)
    source = np.full(points, 1.0 + 0.0j)
    load = 0.5 * 10 ** (-loss_db * freq / 8e9 / 20) * np.exp(-2j * np.pi * freq * 2e-9)
    return {"frequency": freq, "source_re": source.real, "source_im": source.imag,
            "load_re": load.real, "load_im": load.imag}


def test_channel_loss_known_answer():
    # the loss grows linearly in dB with frequency, so it reads 21.4 dB at 8 GHz whatever the delay
    assert lane.channel_loss_db(ac_table(21.4)) == pytest.approx(21.4, abs=1e-6)
    table = ac_table(21.4)
    table["load_re"], table["source_re"] = table["source_re"] / 2, 2 * table["load_re"]
    table["load_im"], table["source_im"] = table["source_im"] / 2, 2 * table["load_im"]
    assert lane.channel_loss_db(table) == pytest.approx(-21.4, abs=1e-6)
    with pytest.raises(KeyError):
        lane.channel_loss_db({"frequency": table["frequency"]})


def corner_on(tmp_path, channel):
    return lane.Corner("tt_0p700v_25c", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                       channel)


def test_channel_deck_drives_the_chosen_channel(tmp_path):
    lines, output = lane.channel_deck(corner_on(tmp_path, "long"))
    text = "\n".join(lines)
    assert output == "channel_ac.txt"
    assert "benches/parts/board_channel.sp" in text and "benches/parts/long_channel.sp" in text
    assert "Xchannel inp inn outp outn long_channel" in text
    lines, _ = lane.channel_deck(corner_on(tmp_path, "board"))
    text = "\n".join(lines)
    assert "long_channel" not in text and "Xchannel inp inn outp outn board_channel" in text
    with pytest.raises(ValueError, match="no channel"):
        lane.channel_deck(corner_on(tmp_path, "nochannel"))


def test_lane_deck_records_the_slicer_clocks_and_sends_from_time_zero(tmp_path):
    bits = prbs7(lane.LANE_BITS)
    zero = {name: 0 for name in lane.SLICERS}
    lines, output, start, tstop = lane.lane_deck(corner_on(tmp_path, "long"), bits, zero, zero, 7, 10e-12)
    text = "\n".join(lines)
    assert start == 0.0
    assert tstop == pytest.approx(lane.LANE_BITS * UI + lane.TAIL)
    save = next(line for line in lines if line.startswith(".save"))
    assert "v(xrx.clk)" in save.split() and "v(xrx.clkb)" in save.split()
    transmitter = next(line for line in lines if line.startswith("Btxp"))
    assert "pwl(time, 0, " in transmitter
    assert "txp txn padp padn long_channel" in text


def test_unknown_channel_option_fails():
    with pytest.raises(SystemExit):
        lane.main(["--channel", "nochannel"])


def test_judge_lane_on_a_record_whose_first_point_follows_zero():
    # ngspice writes its first point a tiny step after zero, where the transmitter has started
    table, bits, start = synthetic_lane(tail=lane.TAIL)
    table = {name: values[1:] for name, values in table.items()}
    figures = judge(table, bits, start)
    assert figures["errors"] == 0
    assert figures["flight_ns"] == pytest.approx(2.0, abs=0.005)
