import math
import re
from pathlib import Path

import numpy as np
import pytest

from agrrx import settling

ROOT = Path(__file__).resolve().parents[1]


# PERIOD MEANS

def test_period_means_of_a_square_wave_and_a_ramp():
    time = np.linspace(0, 10e-9, 40001)
    high = ((time / settling.PERIOD) % 1.0) < 0.5
    means, ends = settling.period_means(time, np.where(high, 1.0, 0.0), 0.0, 1e-9)
    assert means.size == 8
    assert np.allclose(means, 0.5, atol=2e-3)
    assert ends[0] == pytest.approx(settling.PERIOD)
    means, ends = settling.period_means(time, time, 1e-9, 2e-9)
    assert np.allclose(means, ends - settling.PERIOD / 2, rtol=1e-9)


def test_period_means_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        settling.period_means(time, time, 0.0, 2e-9)
    with pytest.raises(ValueError):
        settling.period_means(time[::-1], time, 0.0, 0.5e-9)


# SETTLING TIME AND EXCURSION

def test_settle_time_of_an_exponential():
    tau, swing, step = 0.5e-9, 100.0, 1.0
    ends = settling.PERIOD * np.arange(1, 81)
    means = swing * np.exp(-ends / tau)
    expected = tau * math.log(swing / step)
    found = settling.settle_time(means, ends, 0.0, 0.0, step)
    assert expected - settling.PERIOD <= found <= expected + 1e-15
    # twice the time constant takes twice as long
    slower = settling.settle_time(swing * np.exp(-ends / (2 * tau)), ends, 0.0, 0.0, step)
    assert slower == pytest.approx(2 * found, abs=2 * settling.PERIOD)
    # a step to a negative value settles the same way
    assert settling.settle_time(-means, ends, 0.0, 0.0, step) == found


def test_settle_time_counts_from_the_event():
    ends = 1e-9 + settling.PERIOD * np.arange(1, 9)
    means = np.array([5.0, 3.0, 0.5, 0, 0, 0, 0, 0])
    assert settling.settle_time(means, ends, 1e-9, 0.0, 1.0) == pytest.approx(2 * settling.PERIOD)
    assert settling.settle_time(np.zeros(8), ends, 1e-9, 0.0, 1.0) == 0.0
    with pytest.raises(ValueError):
        settling.settle_time(means, ends, 1e-9, 0.0, 0.0)


def test_largest_excursion_in_both_orders():
    assert settling.largest_excursion([0.0, 2.0, -3.0], 0.0, 2.0) == pytest.approx(1.5)
    assert settling.largest_excursion([-3.0, 2.0, 0.0], 0.0, 2.0) == pytest.approx(1.5)
    assert settling.largest_excursion([1.0, 1.0], 1.0, 1.0) == 0.0


# UNIT CURRENT

def test_thr_current_from_the_unit_resistors():
    table = {f"v(xsa.th{bit}s)": np.array([0.1]) for bit in range(7)}
    total = settling.thr_current(table, "a", 1.0)
    assert total[0] == pytest.approx(sum(0.1 / ohms for ohms in settling.UNIT_OHMS))
    assert settling.thr_current(table, "a", 2.0)[0] == pytest.approx(total[0] / 2)
    with pytest.raises(KeyError):
        settling.thr_current(table, "b", 1.0)


# WHOLE SCHEDULE ON A SYNTHETIC RUN

def synthetic(tau_thr, tau_trim, bump=0.0):
    """A run in which every DAC settles exponentially to its code after each event."""
    time = np.arange(0, settling.STOP + 1e-12, 5e-12)
    unit, trim_step = 3e-6, 4.7e-3
    table = {"scale": time}
    for name in settling.SLICERS:
        thr_code, trim_code = settling.POWER_UP[name]
        thr = np.abs(thr_code) * unit * (1 - np.exp(-time / tau_thr))
        trim = trim_code * trim_step * (1 - np.exp(-time / tau_trim))
        for event in settling.EVENTS:
            if event.slicer != name:
                continue
            after = time >= event.time
            elapsed = time[after] - event.time
            if event.kind == "thr":
                old, new = abs(event.before) * unit, abs(event.after) * unit
                thr[after] = new + (old - new) * np.exp(-elapsed / tau_thr)
            else:
                old, new = event.before * trim_step, event.after * trim_step
                trim[after] = new + (old - new) * np.exp(-elapsed / tau_trim)
        if name == "b" and bump:
            # slicer b's current dips while slicer c switches on
            window = (time > 10e-9) & (time < 11e-9)
            thr[window] -= bump * 63 * unit / 63
        # all the current in the one-unit resistor, so the sum is easy to read
        table[f"v(xs{name}.th0s)"] = thr * settling.UNIT_OHMS[0]
        for bit in range(1, 7):
            table[f"v(xs{name}.th{bit}s)"] = np.zeros_like(time)
        table[f"v(xs{name}.gp)"] = 0.45 + trim / 2
        table[f"v(xs{name}.gn)"] = 0.45 - trim / 2
    return table


def test_analyse_finds_the_time_constants_and_the_disturbance():
    fast = settling.figures(settling.analyse(synthetic(0.2e-9, 0.3e-9), 1.0)[0])
    slow = settling.figures(settling.analyse(synthetic(0.2e-9, 0.6e-9), 1.0)[0])
    # the trim from -63 to +63 moves 126 steps: ln(126) time constants
    assert fast["trim_settle_ns"] == pytest.approx(0.3 * math.log(126), abs=0.13)
    assert slow["trim_settle_ns"] == pytest.approx(0.6 * math.log(126), abs=0.13)
    # the thr steps move at most 127 steps, and 0 to 127 is the largest
    assert fast["thr_settle_ns"] == pytest.approx(0.2 * math.log(127), abs=0.13)
    assert fast["disturb_steps"] < 0.01
    assert fast["drift_steps"] < 0.01
    # power-up: trim -63 from zero is the slowest here, then thr -100
    assert fast["power_up_ns"] == pytest.approx(0.3 * math.log(63), abs=0.13)
    slow_thr = settling.figures(settling.analyse(synthetic(0.4e-9, 0.1e-9), 1.0)[0])
    assert slow_thr["power_up_ns"] == pytest.approx(0.4 * math.log(100), abs=0.13)
    bumped = settling.figures(settling.analyse(synthetic(0.2e-9, 0.3e-9, bump=3.0), 1.0)[0])
    assert bumped["disturb_steps"] == pytest.approx(3.0, rel=0.05)


def test_a_window_that_ends_unsettled_is_seen():
    figures = settling.figures(settling.analyse(synthetic(0.2e-9, 4e-9), 1.0)[0])
    assert figures["drift_steps"] > settling.DRIFT


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RFACTOR", "1.0")
    with pytest.raises(FileNotFoundError):
        settling.main()
    (tmp_path / "settle.txt").write_text("time v(xsa.gp)\n0 0.4\n1e-9 0.4\n")
    with pytest.raises(ValueError):
        settling.main()
    (tmp_path / "settle.txt").write_text("time v(xsa.gp)\n0 0.4\n1e-9 oops\n")
    with pytest.raises(ValueError):
        settling.main()


def test_the_deck_steps_at_the_schedule_times():
    deck = (ROOT / "benches/dac_settling.sp").read_text()
    found = re.search(r"^\.param t1=(\S+) t2=(\S+) t3=(\S+) t4=(\S+)$", deck, re.M)
    assert found
    times = [float(value.replace("n", "e-9")) for value in found.groups()]
    assert times == sorted({event.time for event in settling.EVENTS})
    assert re.search(r"^tran \S+ 19n uic$", deck, re.M)
    assert settling.STOP == pytest.approx(19e-9)
