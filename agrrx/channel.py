import os
import sys
from pathlib import Path

import numpy as np

from agrrx.waves import crossings, read_wrdata

AC_FILE = "channel_ac.txt"
TRAN_FILE = "channel_tran.txt"
LOSS_FREQUENCY = 8e9


def uniform_step(freq):
    """Step of a linear sweep that starts at 0 Hz; raises for any other grid."""
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 3:
        raise ValueError("the sweep needs three frequencies at least")
    step = freq[1] - freq[0]
    if step <= 0:
        raise ValueError("the sweep frequencies do not rise")
    if abs(freq[0]) > 1e-6 * step:
        raise ValueError(f"the sweep starts at {freq[0]:.6g} Hz, not at 0 Hz")
    if np.max(np.abs(np.diff(freq) - step)) > 1e-6 * step:
        raise ValueError("the sweep is not linear")
    return step


def sdd21_db(freq, source, load, at):
    """SDD21 in dB at frequency at, between 100-ohm differential ports.

    source is the open-circuit differential source voltage behind 50 ohm per leg,
    load the differential voltage across the far-end 50 ohm legs.
    """
    freq = np.asarray(freq, dtype=float)
    source = np.asarray(source, dtype=complex)
    load = np.asarray(load, dtype=complex)
    if not (freq.shape == source.shape == load.shape) or freq.size < 2:
        raise ValueError("frequency, source and load need the same length")
    if np.any(np.abs(source) == 0):
        raise ValueError("the source is zero at some frequency")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.4g} Hz lies outside the sweep")
    magnitude_db = 20 * np.log10(np.abs(2 * load / source))
    return float(np.interp(at, freq, magnitude_db))


def pulse_from_s21(freq, s21, t_source, v_source, t_out):
    """Load voltage for a source waveform, by inverse FFT of S21 times the source spectrum.

    freq must be a linear sweep from 0 Hz; its step sets the period of the record, and S21
    is taken as zero above the last frequency. The source must end where it started.
    """
    step = uniform_step(freq)
    s21 = np.asarray(s21, dtype=complex)
    t_source = np.asarray(t_source, dtype=float)
    v_source = np.asarray(v_source, dtype=float)
    t_out = np.asarray(t_out, dtype=float)
    if s21.shape != np.shape(freq):
        raise ValueError("S21 and frequency need the same length")
    if t_source.shape != v_source.shape or t_source.size < 2:
        raise ValueError("source time and value need the same length, two points at least")
    if not np.all(np.isfinite(s21)) or not np.all(np.isfinite(v_source)):
        raise ValueError("S21 or the source holds a value that is not finite")
    swing = np.ptp(v_source)
    if swing == 0:
        raise ValueError("the source never moves")
    if abs(v_source[-1] - v_source[0]) > 1e-6 * swing:
        raise ValueError("the source does not return to its start, so it is no pulse")

    period = 1 / step
    if t_source[-1] - t_source[0] > period:
        raise ValueError("the source record is longer than the sweep step allows")

    # Grid of about 16 points per period of the top frequency
    points = 2 ** int(np.ceil(np.log2(16 * freq[-1] * period)))
    grid = t_source[0] + np.arange(points) * (period / points)
    source_grid = np.interp(grid, t_source, v_source)

    spectrum = np.fft.rfft(source_grid)
    transfer = np.zeros(spectrum.size, dtype=complex)
    count = min(s21.size, spectrum.size)
    transfer[:count] = s21[:count] / 2
    load_grid = np.fft.irfft(spectrum * transfer, points)

    if t_out.min() < grid[0] or t_out.max() > grid[-1]:
        raise ValueError("output times lie outside the inverse FFT record")
    return np.interp(t_out, grid, load_grid)


def pulse_error_pct(simulated, predicted):
    """Largest difference of two pulse responses, in % of the simulated peak."""
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if simulated.shape != predicted.shape or simulated.size < 2:
        raise ValueError("the two responses need the same length")
    if not np.all(np.isfinite(simulated)) or not np.all(np.isfinite(predicted)):
        raise ValueError("a response holds a value that is not finite")
    peak = np.max(np.abs(simulated))
    if peak == 0:
        raise ValueError("the simulated response is zero")
    return float(100 * np.max(np.abs(simulated - predicted)) / peak)


def flight_time(t, v_source, v_load, dc_gain):
    """Delay from the 50% point of a source step to 50% of the load's settled level."""
    t = np.asarray(t, dtype=float)
    v_source = np.asarray(v_source, dtype=float)
    v_load = np.asarray(v_load, dtype=float)
    if not (t.shape == v_source.shape == v_load.shape):
        raise ValueError("time, source and load need the same length")
    if not dc_gain > 0:
        raise ValueError(f"dc gain {dc_gain} is not positive")
    height = v_source[-1] - v_source[0]
    if height == 0:
        raise ValueError("the source has no step")
    direction = 1 if height > 0 else -1
    source_edges = crossings(t, v_source, v_source[0] + height / 2, direction)
    load_edges = crossings(t, v_load, v_load[0] + dc_gain * height / 2, direction)
    if source_edges.size == 0:
        raise ValueError("the source never crosses its 50% level")
    if load_edges.size == 0:
        raise ValueError("the load never reaches 50% of its settled level")
    return float(load_edges[0] - source_edges[0])


def measure(folder):
    folder = Path(folder)
    ac = read_wrdata(folder / AC_FILE, ["frequency", "source_re", "source_im", "load_re", "load_im"])
    tran = read_wrdata(folder / TRAN_FILE, ["time", "pulse_source", "pulse_load", "step_source", "step_load"])

    freq = ac["frequency"]
    source = ac["source_re"] + 1j * ac["source_im"]
    load = ac["load_re"] + 1j * ac["load_im"]
    uniform_step(freq)
    s21 = 2 * load / source

    loss = -sdd21_db(freq, source, load, LOSS_FREQUENCY)

    t = tran["time"]
    predicted = pulse_from_s21(freq, s21, t, tran["pulse_source"], t)
    error = pulse_error_pct(tran["pulse_load"], predicted)

    # flight time is the 50% delay of the step response, not the pulse peak time
    flight = flight_time(t, tran["step_source"], tran["step_load"], s21[0].real / 2)

    return {"loss_db": loss, "pulse_error_pct": error, "flight_ns": flight * 1e9}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("channel: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except (OSError, ValueError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
