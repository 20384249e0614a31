import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from agrrx import channel

CASES = Path(__file__).parent / "cases"

# Trapezoid source of one UI at 50%, 20 ps edges
START = 100e-12
EDGE = 20e-12
FLAT = 42.5e-12


def ramp_response(t, tau):
    """One-pole RC response to a unit-slope ramp starting at t = 0."""
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    if tau == 0:
        return t
    return t - tau * (1 - np.exp(-t / tau))


def trapezoid(t, tau=0.0, delay=0.0, flat=FLAT):
    """Exact response of a delayed one-pole RC (tau = 0 for none) to the unit trapezoid."""
    t = np.asarray(t, dtype=float) - delay
    top = START + EDGE + flat
    return (
        ramp_response(t - START, tau)
        - ramp_response(t - START - EDGE, tau)
        - ramp_response(t - top, tau)
        + ramp_response(t - top - EDGE, tau)
    ) / EDGE


def step(t, tau=0.0, delay=0.0):
    t = np.asarray(t, dtype=float) - delay
    return (ramp_response(t - START, tau) - ramp_response(t - START - EDGE, tau)) / EDGE


def rc_s21(freq, tau, delay, gain=1.0):
    """S21 of a matched delay and one pole; the load sees gain/2 of the source at dc."""
    omega = 2 * np.pi * np.asarray(freq)
    return gain * np.exp(-1j * omega * delay) / (1 + 1j * omega * tau)


def step_crossing(level, tau, delay):
    """Time where step(t) crosses level, by bisection on the closed form."""
    low, high = START + delay, START + delay + EDGE + 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        if step(middle, tau, delay) < level:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_case(folder, tau, delay, gain=1.0):
    freq = np.arange(0, 64e9 + 1, 250e6)
    load = rc_s21(freq, tau, delay, gain) / 2
    write_wrdata(folder / "channel_ac.txt", {
        "frequency": freq,
        "source_re": np.ones_like(freq),
        "source_im": np.zeros_like(freq),
        "load_re": load.real,
        "load_im": load.imag,
    })
    t = np.arange(0, 3e-9 + 0.5e-12, 1e-12)
    write_wrdata(folder / "channel_tran.txt", {
        "time": t,
        "pulse_source": trapezoid(t),
        "pulse_load": gain / 2 * trapezoid(t, tau, delay),
        "step_source": step(t),
        "step_load": gain / 2 * step(t, tau, delay),
    })


# SDD21

def test_sdd21_db_of_halved_wave():
    freq = np.array([0.0, 4e9, 8e9, 12e9])
    source = np.full(4, 2.0 + 0j)
    load = np.array([1.0, 0.5, 0.5j, 0.25])
    assert channel.sdd21_db(freq, source, load, 8e9) == pytest.approx(-6.0206, abs=1e-3)
    assert channel.sdd21_db(freq, source, load, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_sdd21_db_interpolates_in_db():
    freq = np.array([0.0, 4e9, 12e9])
    load = np.array([0.5, 0.5, 0.05])
    assert channel.sdd21_db(freq, np.ones(3), load, 8e9) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("at", [-1.0, 13e9])
def test_sdd21_db_outside_sweep_raises(at):
    with pytest.raises(ValueError):
        channel.sdd21_db(np.array([0.0, 12e9]), np.ones(2), np.ones(2), at)


def test_sdd21_db_zero_source_raises():
    with pytest.raises(ValueError):
        channel.sdd21_db(np.array([0.0, 8e9]), np.array([1.0, 0.0]), np.ones(2), 4e9)


# INVERSE FFT

def test_pulse_through_pure_delay():
    freq = np.arange(0, 64e9 + 1, 250e6)
    t = np.arange(0, 3e-9, 1e-12)
    source = trapezoid(t)
    load = channel.pulse_from_s21(freq, rc_s21(freq, 0.0, 1e-9), t, source, t)
    expected = trapezoid(t, 0.0, 1e-9) / 2

    # The sweep ends at 64 GHz, so the sharp corners ring by a few percent
    assert np.max(np.abs(load - expected)) < 0.05 * 0.5
    assert np.sum(load) / np.sum(source) == pytest.approx(0.5, abs=1e-3)
    shift = np.sum(t * load) / np.sum(load) - np.sum(t * source) / np.sum(source)
    assert shift == pytest.approx(1e-9, abs=0.5e-12)


def test_pulse_through_one_pole():
    freq = np.arange(0, 64e9 + 1, 250e6)
    t = np.arange(0, 3e-9, 1e-12)
    tau = 30e-12
    load = channel.pulse_from_s21(freq, rc_s21(freq, tau, 0.5e-9), t, trapezoid(t), t)
    expected = trapezoid(t, tau, 0.5e-9) / 2
    assert np.max(np.abs(load - expected)) < 0.005 * np.max(expected)


def test_pulse_with_conjugate_s21_is_far_off():
    freq = np.arange(0, 64e9 + 1, 250e6)
    t = np.arange(0, 3e-9, 1e-12)
    tau = 30e-12
    load = channel.pulse_from_s21(freq, np.conj(rc_s21(freq, tau, 0.5e-9)), t, trapezoid(t), t)
    expected = trapezoid(t, tau, 0.5e-9) / 2
    assert channel.pulse_error_pct(expected, load) > 50


def test_pulse_from_log_sweep_raises():
    freq = np.logspace(6, 10, 50)
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, np.ones(50), t, trapezoid(t), t)


def test_pulse_from_step_source_raises():
    freq = np.arange(0, 64e9 + 1, 250e6)
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, np.ones(freq.size), t, step(t), t)


def test_pulse_longer_than_record_raises():
    freq = np.arange(0, 64e9 + 1, 1e9)
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.pulse_from_s21(freq, np.ones(freq.size), t, trapezoid(t), t)


# PULSE ERROR

def test_pulse_error_in_both_orders():
    simulated = np.array([0.0, 1.0, 0.5, 0.1])
    high_first = np.array([0.0, 1.1, 0.2, 0.1])
    high_last = np.array([0.0, 0.7, 0.6, 0.1])
    assert channel.pulse_error_pct(simulated, high_first) == pytest.approx(30.0)
    assert channel.pulse_error_pct(simulated, high_last) == pytest.approx(30.0)
    assert channel.pulse_error_pct(simulated, simulated) == 0.0


def test_pulse_error_is_of_simulated_peak():
    simulated = np.array([0.0, -2.0, 0.5])
    predicted = np.array([0.0, -1.0, 0.5])
    assert channel.pulse_error_pct(simulated, predicted) == pytest.approx(50.0)
    assert channel.pulse_error_pct(predicted, simulated) == pytest.approx(100.0)


@pytest.mark.parametrize("predicted", [np.array([0.0, 1.0]), np.array([0.0, np.nan, 0.0])])
def test_pulse_error_garbled_raises(predicted):
    with pytest.raises(ValueError):
        channel.pulse_error_pct(np.array([0.0, 1.0, 0.0]), predicted)


# FLIGHT TIME

def test_flight_time_of_delay_and_pole():
    t = np.arange(0, 4e-9, 1e-12)
    tau = 50e-12
    expected = step_crossing(0.5, tau, 2e-9) - (START + EDGE / 2)
    measured = channel.flight_time(t, step(t), 0.45 * step(t, tau, 2e-9), 0.45)
    assert measured == pytest.approx(expected, abs=0.5e-12)
    assert measured == pytest.approx(2e-9 + tau * math.log(2), abs=5e-12)


def test_flight_time_of_falling_step():
    t = np.arange(0, 4e-9, 1e-12)
    measured = channel.flight_time(t, 1 - step(t), 0.8 * (1 - step(t, 0.0, 1.5e-9)), 0.8)
    assert measured == pytest.approx(1.5e-9, abs=0.5e-12)


def test_flight_time_uses_settled_level():
    t = np.arange(0, 4e-9, 1e-12)
    load = 0.5 * step(t, 100e-12, 1e-9)
    right = channel.flight_time(t, step(t), load, 0.5)
    wrong = channel.flight_time(t, step(t), load, 0.25)
    assert right - wrong == pytest.approx(100e-12 * (math.log(2) - math.log(4 / 3)), abs=1e-12)


def test_flight_time_without_crossing_raises():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        channel.flight_time(t, step(t), 0.1 * step(t, 0.0, 1e-9), 0.5)
    with pytest.raises(ValueError):
        channel.flight_time(t, np.zeros_like(t), step(t), 0.5)
    with pytest.raises(ValueError):
        channel.flight_time(t, step(t), step(t), 0.0)


# WHOLE MEASUREMENT

def test_measure_known_channel(tmp_path):
    tau, delay = 30e-12, 1e-9
    write_case(tmp_path, tau, delay, gain=0.9)
    figures = channel.measure(tmp_path)
    omega = 2 * math.pi * 8e9
    expected_loss = 10 * math.log10(1 + (omega * tau) ** 2) - 20 * math.log10(0.9)
    assert figures["loss_db"] == pytest.approx(expected_loss, abs=0.01)
    assert figures["pulse_error_pct"] < 0.5
    expected_flight = step_crossing(0.5, tau, delay) - (START + EDGE / 2)
    assert figures["flight_ns"] == pytest.approx(expected_flight * 1e9, abs=1e-3)


def test_main_prints_three_figures(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, 30e-12, 1e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["loss_db", "pulse_error_pct", "flight_ns"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_case(tmp_path, 30e-12, 1e-9)
    (tmp_path / "channel_tran.txt").unlink()
    with pytest.raises(FileNotFoundError):
        channel.measure(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main() != 0
    assert capsys.readouterr().out == ""


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert channel.main() != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case, name", [
    ("channel_garbled_ac.txt", "channel_ac.txt"),
    ("channel_log_sweep_ac.txt", "channel_ac.txt"),
    ("channel_short_row_tran.txt", "channel_tran.txt"),
    ("channel_missing_vector_tran.txt", "channel_tran.txt"),
])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, case, name):
    write_case(tmp_path, 30e-12, 1e-9)
    shutil.copy(CASES / case, tmp_path / name)
    with pytest.raises(ValueError):
        channel.measure(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel.main() != 0
    assert capsys.readouterr().out == ""
