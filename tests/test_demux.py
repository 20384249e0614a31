import numpy as np
import pytest

from agrrx import demux

VDD = 0.7
BIT = demux.BIT
STEP = 0.25e-12


def ramp_wave(t, times, levels, edge):
    """Piecewise linear wave through levels[k] from times[k], each change over edge."""
    wave = np.full_like(t, levels[0], dtype=float)
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        if before != after:
            share = np.clip((t - time + edge / 2) / edge, 0, 1)
            wave = np.where(t >= time - edge / 2, before + (after - before) * share, wave)
    return wave


def scan_table(setup, hold, swap_outputs=False):
    """A first level that takes the right bit only with setup and hold to spare."""
    t = np.arange(0, demux.SETTLE + 30 * BIT, STEP)
    table = {"time": t}
    for scan, first_offset in demux.SCANS.items():
        nominal, taken, offsets = demux.scan_edges(first_offset)
        levels = [0.0] + [VDD if m % 2 == 0 else 0.0 for m in range(nominal.size)]
        table[f"v(ck_{scan})"] = ramp_wave(t, nominal, levels, 10e-12)
        rising = nominal[::2]
        for pattern in demux.PATTERNS:
            bits = demux.pattern_bits(pattern)
            boundaries = demux.SETTLE + np.arange(1, bits.size) * BIT
            name = f"{scan}_{pattern}"
            table[f"v(d_{name})"] = ramp_wave(t, boundaries, VDD * bits, 16e-12)
            taken_bits = []
            for time, bit in zip(nominal, taken):
                right = time - boundaries[bit - 1] >= setup and boundaries[bit] - time >= hold
                taken_bits.append(bits[bit] if right else 1 - bits[bit])
            q1 = [taken_bits[m] for m in range(0, nominal.size, 2)]
            q0 = [0] + [taken_bits[m] for m in range(1, nominal.size, 2)]
            q0 = q0[:len(q1)]
            if swap_outputs:
                q0, q1 = q1, q0
            table[f"v(q0_{name})"] = ramp_wave(t, rising + 20e-12, VDD * np.array([0] + q0), 8e-12)
            table[f"v(q1_{name})"] = ramp_wave(t, rising + 20e-12, VDD * np.array([0] + q1), 8e-12)
    return table


# LEVEL-1 SETUP AND HOLD

def test_level1_times_known_answer():
    # setup 11 ps: the first edge with enough is 12.5 ps after the change;
    # hold 3 ps: the last edge with enough leaves 5 ps
    setup, hold, rows = demux.level1_times(scan_table(11e-12, 3e-12), VDD)
    assert setup == pytest.approx(12.5e-12, abs=0.3e-12)
    assert hold == pytest.approx(5.0e-12, abs=0.3e-12)
    assert len(rows) == 2 * demux.CAPTURES


def test_level1_times_setup_and_hold_in_both_orders():
    setup, hold, _ = demux.level1_times(scan_table(3e-12, 11e-12), VDD)
    assert setup == pytest.approx(5.0e-12, abs=0.3e-12)
    assert hold == pytest.approx(12.5e-12, abs=0.3e-12)


def test_level1_times_negative_hold():
    _, hold, _ = demux.level1_times(scan_table(11e-12, -6e-12), VDD)
    assert hold == pytest.approx(-5.0e-12, abs=0.3e-12)


def test_level1_times_swapped_outputs_fail():
    with pytest.raises(ValueError):
        demux.level1_times(scan_table(11e-12, 3e-12, swap_outputs=True), VDD)


def test_level1_times_missing_vector_fails():
    table = scan_table(11e-12, 3e-12)
    del table["v(q1_late_inverse)"]
    with pytest.raises(KeyError):
        demux.level1_times(table, VDD)


def test_level1_times_setup_beyond_the_scan_fails():
    # a latch that never fails early has no setup inside the scan
    with pytest.raises(ValueError):
        demux.level1_times(scan_table(-20e-12, 3e-12), VDD)


def test_capture_rows_missing_clock_edge_fails():
    table = scan_table(11e-12, 3e-12)
    table["v(ck_early)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        demux.level1_times(table, VDD)


# WINDOW

def test_window_known_answer():
    offsets = [-30, -20, -10, 0, 10, 20, 30]
    passed = [False, True, True, True, True, False, False]
    setups = [5, 15, 25, 35, 45, 55, 65]
    holds = [65, 55, 45, 35, 25, 15, 5]
    assert demux.window(offsets, passed, setups, holds) == (15.0, 25.0)


def test_window_picks_the_contiguous_edge_not_a_lone_pass():
    offsets = [-40, -30, -20, -10, 0, 10, 20]
    passed = [True, False, True, True, True, True, False]
    assert demux.window(offsets, passed, [1, 2, 3, 4, 5, 6, 7], [7, 6, 5, 4, 3, 2, 1]) == (3.0, 2.0)


@pytest.mark.parametrize("offsets, passed", [
    ([-20, -10, 0, 10, 20], [True, True, True, True, False]),      # early side never fails
    ([-20, -10, 0, 10, 20], [False, True, True, True, True]),      # late side never fails
    ([-20, -10, 0, 10, 20], [False, True, False, True, False]),    # centre fails
    ([-20, 0, -10, 10, 20], [False, True, True, True, False]),     # unsorted
    ([-20, -10, 0, 10], [False, True, True, True, False]),         # lengths differ
])
def test_window_garbled_input_fails(offsets, passed):
    times = list(range(len(passed)))
    with pytest.raises(ValueError):
        demux.window(offsets, passed, times, times)


def test_window_not_finite_fails():
    with pytest.raises(ValueError):
        demux.window([-1, 0, 1], [False, True, False], [1, np.nan, 3], [3, 2, 1])


# CAPTURE MARGIN

def test_capture_margin_setup_limited():
    assert demux.capture_margin(20e-12, 60e-12, 10e-12, 0.0) == pytest.approx(10e-12)


def test_capture_margin_hold_limited():
    assert demux.capture_margin(50e-12, 110e-12, 10e-12, 5e-12) == pytest.approx(10e-12)
    assert demux.capture_margin(50e-12, 100e-12, 10e-12, 5e-12) == pytest.approx(20e-12)


def test_capture_margin_can_be_negative():
    assert demux.capture_margin(5e-12, 60e-12, 10e-12, 0.0) == pytest.approx(-5e-12)


@pytest.mark.parametrize("values", [
    (60e-12, 20e-12, 10e-12, 0.0),      # least after largest
    (-1e-12, 20e-12, 10e-12, 0.0),
    (20e-12, 130e-12, 10e-12, 0.0),     # beyond one bit
    (20e-12, 60e-12, np.nan, 0.0),
])
def test_capture_margin_garbled_input_fails(values):
    with pytest.raises(ValueError):
        demux.capture_margin(*values)


# TIME AVAILABLE AT A LEVEL

def test_available_known_answer_in_both_orders():
    changes = [0.0, 125.0, 250.0]
    assert demux.available(changes, [60.0, 190.0], 125.0) == (60.0, 60.0)
    assert demux.available(changes, [40.0, 200.0], 125.0) == (40.0, 50.0)
    assert demux.available(changes, [80.0, 150.0], 125.0) == (25.0, 45.0)


def test_available_ignores_runs():
    # the edge at 300 sits in a run of equal bits and sets no limit
    assert demux.available([0.0, 125.0, 500.0], [60.0, 300.0, 440.0], 125.0) == (60.0, 60.0)
    assert demux.available([0.0, 400.0], [50.0, 350.0], 125.0) == (50.0, 50.0)


def test_available_empty_fails():
    with pytest.raises(ValueError):
        demux.available([], [1.0], 125.0)
    with pytest.raises(ValueError):
        demux.available([0.0], [500.0], 125.0)


def test_margins_take_the_worse_of_levels_two_and_three():
    figures = {"setup_available_ps_l1": 60.0, "hold_available_ps_l1": 55.0,
               "setup_available_ps_l2": 58.0, "hold_available_ps_l2": 190.0,
               "setup_available_ps_l3": 62.0, "hold_available_ps_l3": 180.0}
    result = demux.margins(figures, 10e-12, 2e-12)
    assert result["setup_margin_ps"] == pytest.approx(48.0)
    assert result["hold_margin_ps"] == pytest.approx(178.0)
    assert result["setup_margin_ps_l1"] == pytest.approx(50.0)
    figures["setup_available_ps_l2"], figures["setup_available_ps_l3"] = 62.0, 58.0
    assert demux.margins(figures, 10e-12, 2e-12)["setup_margin_ps"] == pytest.approx(48.0)


# WHOLE DEMUX

def chain_table(tcq=(20e-12, 22e-12, 25e-12), data_delay=3e-12, flip=None):
    """An ideal 1:8 demux with the bench's clocks, each level releasing after its own delay."""
    bits = np.array(demux.prbs7(8 * (demux.LAST_GROUP + 2)))
    tstop = (demux.LAST_GROUP + 3) * demux.WORD
    t = np.arange(0, tstop, 0.5e-12)
    rise = {1: demux.CHAIN_CK4}
    rise[2] = rise[1] + 2 * BIT + demux.CHAIN_LAG
    rise[3] = rise[2] + 4 * BIT + demux.CHAIN_LAG
    table = {"time": t, "i(vdd)": np.full_like(t, -45e-6)}
    boundaries = np.arange(1, bits.size) * BIT + data_delay
    table["v(d)"] = ramp_wave(t, boundaries, VDD * bits, 10e-12)
    for level, name in demux.LEVEL_CLOCKS.items():
        period = 2 ** level * BIT
        edges = rise[level] + period * np.arange(int(tstop / period) + 1)
        table[f"v({name})"] = VDD * ((((t - rise[level]) % period) < period / 2) & (t >= rise[level]))
        for p, net in enumerate(demux.LEVEL_NETS[level]):
            # net p of a level carries bit 2^L*i + position(p) after edge i
            position = {1: (0, 1), 2: (0, 2, 1, 3), 3: tuple(range(8))}[level][p]
            values = [0] + [bits[2 ** level * i + position] for i in range(edges.size)
                            if 2 ** level * i + position < bits.size]
            values = np.array(values, float)
            if level == 3 and flip is not None and p == flip[1]:
                values[flip[0] + 1] = 1 - values[flip[0] + 1]
            table[f"v({net})"] = ramp_wave(t, edges[:values.size - 1] + tcq[level - 1], VDD * values, 6e-12)
            if level == 3:
                table[f"v(qn{p})"] = ramp_wave(t, edges[:values.size - 1] + 30e-12,
                                               VDD * (1 - np.r_[0, values[:-1]]), 6e-12)
    return table, bits


def test_chain_figures_known_answer():
    table, bits = chain_table()
    figures = demux.chain_figures(table, bits, VDD)
    assert figures["errors"] == 0 and figures["register_errors"] == 0
    assert figures["bits"] == 8 * (demux.LAST_GROUP - demux.FIRST_GROUP + 1)
    assert figures["clk_to_q_ps_l1"] == pytest.approx(20, abs=0.5)
    assert figures["clk_to_q_ps_l2"] == pytest.approx(22, abs=0.5)
    assert figures["clk_to_q_ps_l3"] == pytest.approx(25, abs=0.5)
    # ck4 67.5 ps after a change at the source, the d pin 3 ps behind it
    assert figures["setup_available_ps_l1"] == pytest.approx(64.5, abs=0.5)
    assert figures["hold_available_ps_l1"] == pytest.approx(60.5, abs=0.5)
    assert figures["setup_available_ps_l2"] == pytest.approx(85 - 20, abs=0.5)
    assert figures["hold_available_ps_l2"] == pytest.approx(250 - 65, abs=0.5)
    assert figures["setup_available_ps_l3"] == pytest.approx(85 - 22, abs=0.5)
    assert figures["hold_available_ps_l3"] == pytest.approx(500 - 63, abs=0.5)
    # bit 0 of a word leaves with the ck1 edge at 1112.5 ps, 25 ps later, and reached the d pin at 3 ps
    assert figures["latency_ps"] == pytest.approx(1112.5 + 25 - 3, abs=0.5)
    assert figures["demux_current_ua"] == pytest.approx(45.0)


def test_chain_figures_counts_an_error():
    table, bits = chain_table(flip=(2, 5))
    figures = demux.chain_figures(table, bits, VDD)
    assert figures["errors"] == 1


def test_chain_figures_short_record_fails():
    table, bits = chain_table()
    keep = table["time"] < 3 * demux.WORD
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(ValueError):
        demux.chain_figures(short, bits, VDD)


def test_chain_figures_missing_vector_fails():
    table, bits = chain_table()
    del table["v(xdemux.bits26)"]
    with pytest.raises(KeyError):
        demux.chain_figures(table, bits, VDD)


def test_level1_spare_in_both_orders():
    spare = demux.level1_spare(11e-12, 2e-12, 15e-12, 10e-12)
    assert spare["level1_setup_spare_ps"] == pytest.approx(4.0)
    assert spare["level1_hold_spare_ps"] == pytest.approx(8.0)
    spare = demux.level1_spare(2e-12, 11e-12, 15e-12, 10e-12)
    assert spare["level1_setup_spare_ps"] == pytest.approx(13.0)
    assert spare["level1_hold_spare_ps"] == pytest.approx(-1.0)


def test_level1_spare_not_finite_fails():
    with pytest.raises(ValueError):
        demux.level1_spare(float("nan"), 2e-12)
