import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from agrrx.waves import read_wrdata

PERIOD = 125e-12          # one 8 GHz clock period
FIRST_EDGE = 250e-12      # first rising edge of clk, after the supply ramp
TAIL = 1e-9               # the settled value is the mean over the last ns of a window
DRIFT = 0.25              # steps the settled value may still move over that ns (row dac_window_drift)

# THR UNIT RESISTORS, AS IN circuits/slicer.sp (OHM AT rfactor 1)
UNIT_OHMS = (13.93e3, 6.966e3, 3.483e3, 1.742e3, 871.0, 435.5, 217.7)
SLICERS = ("a", "b", "c", "d")


@dataclass(frozen=True)
class Event:
    time: float           # the code pins start to move
    slicer: str
    kind: str             # thr or trim
    before: int
    after: int


# The schedule of benches/dac_settling.sp: codes at power-up and each step.
POWER_UP = {"a": (40, 31), "b": (63, 0), "c": (0, 0), "d": (-100, -63)}    # thr, trim
EVENTS = (
    Event(4e-9, "a", "thr", 40, -38),
    Event(7e-9, "b", "thr", 63, 64),
    Event(10e-9, "c", "thr", 0, 127),
    Event(13e-9, "d", "trim", -63, 63),
    Event(13e-9, "a", "trim", 31, 32),
)
STOP = 19e-9               # the trim window is 6 ns, so a trim slower than 5 ns still reads a time


def period_means(time, values, start, stop, period=PERIOD):
    """Mean of values over each whole period from start to stop, and each period's end."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must rise through at least two points")
    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate((np.diff(time) > 0, [True]))
    time, values = time[keep], values[keep]
    if start < time[0] or stop > time[-1] + 1e-15:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise ValueError("the window holds no whole period")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    edges = start + period * np.arange(count + 1)
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    left = time[index]
    value_at = np.interp(edges, time, values)
    integral = area[index] + (edges - left) * (values[index] + value_at) / 2
    return np.diff(integral) / period, edges[1:]


def settle_time(means, ends, since, final, step):
    """Time from since until every later period mean stays within one step of final."""
    if not step > 0:
        raise ValueError("the step must be positive")
    outside = np.flatnonzero(np.abs(np.asarray(means) - final) > step)
    if outside.size == 0:
        return 0.0
    return max(0.0, float(ends[outside[-1]]) - since)


def largest_excursion(means, reference, step):
    """Largest distance of the period means from reference, in steps."""
    if not step > 0:
        raise ValueError("the step must be positive")
    return float(np.max(np.abs(np.asarray(means) - reference)) / step)


def thr_current(table, slicer, rfactor):
    """Total thr unit current of one slicer from the voltages across its unit resistors."""
    total = 0.0
    for bit, ohms in enumerate(UNIT_OHMS):
        total = total + np.asarray(table[f"v(xs{slicer}.th{bit}s)"], float) / (ohms * rfactor)
    return total


def trim_voltage(table, slicer):
    return np.asarray(table[f"v(xs{slicer}.gp)"], float) - np.asarray(table[f"v(xs{slicer}.gn)"], float)


def windows():
    """Each window between events: its start, its stop and the events that open it."""
    times = sorted({event.time for event in EVENTS})
    starts = [0.0] + times
    stops = times + [STOP]
    return [(start, stop, [event for event in EVENTS if event.time == start]) for start, stop in zip(starts, stops)]


def codes_in(start):
    """thr and trim code of each slicer during the window that starts at start."""
    codes = {name: list(POWER_UP[name]) for name in SLICERS}
    for event in EVENTS:
        if event.time <= start:
            codes[event.slicer][0 if event.kind == "thr" else 1] = event.after
    return codes


def analyse(table, rfactor):
    """Settling of the stepped DACs, disturbance of the others and settling from power-up."""
    time = np.asarray(table["scale"], float)
    signals = {}
    for name in SLICERS:
        signals[(name, "thr")] = thr_current(table, name, rfactor)
        signals[(name, "trim")] = trim_voltage(table, name)

    # one trim step from slicer d's swing from -63 to +63
    swing = [event for event in EVENTS if event.slicer == "d" and event.kind == "trim"][0]
    settled = {}
    for start, stop, _ in windows():
        first = FIRST_EDGE if start == 0.0 else start
        first = FIRST_EDGE + PERIOD * math.ceil((first - FIRST_EDGE) / PERIOD - 1e-9)
        for key, values in signals.items():
            means, ends = period_means(time, values, first, stop)
            settled[(start, key)] = (means, ends)
    def final(start, key):
        means, ends = settled[(start, key)]
        tail = ends > ends[-1] - TAIL
        return float(np.mean(means[tail]))
    trim_step = abs(final(swing.time, ("d", "trim")) - final(0.0, ("d", "trim"))) / abs(swing.after - swing.before)
    if not trim_step > 0:
        raise ValueError("the trim swing moved nothing")

    results = {"thr": [], "trim": [], "disturb": [], "power_up": [], "drift": []}
    for start, stop, opened in windows():
        codes = codes_in(start)
        for key in signals:
            name, kind = key
            code = codes[name][0 if kind == "thr" else 1]
            if kind == "thr":
                if code == 0:
                    continue          # no unit conducts, so no step to judge by
                step = abs(final(start, key)) / abs(code)
            else:
                step = trim_step
            means, ends = settled[(start, key)]
            value = final(start, key)
            tail = ends > ends[-1] - TAIL
            drift = abs(float(np.mean(means[tail][-4:])) - float(np.mean(means[tail][:4]))) / step
            results["drift"].append((start, name, kind, drift))
            moved = [event for event in opened if event.slicer == name and event.kind == kind]
            if start == 0.0:
                results["power_up"].append((name, kind, settle_time(means, ends, 0.0, value, step)))
            elif moved:
                results[kind].append((start, name, settle_time(means, ends, start, value, step)))
            elif not any(event.slicer == name for event in opened):
                before = final(max(s for s, _, _ in windows() if s < start), key)
                results["disturb"].append((start, name, kind, largest_excursion(means, before, step)))
    return results, trim_step


def figures(results):
    worst_drift = max(entry[3] for entry in results["drift"])
    return {
        "thr_settle_ns": 1e9 * max(entry[2] for entry in results["thr"]),
        "trim_settle_ns": 1e9 * max(entry[2] for entry in results["trim"]),
        "disturb_steps": max(entry[3] for entry in results["disturb"]),
        "power_up_ns": 1e9 * max(entry[2] for entry in results["power_up"]),
        "drift_steps": worst_drift,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rfactor = float(os.environ["SIGNOFF_RFACTOR"])
    names = [f"v(xs{name}.{node})" for name in SLICERS for node in ("gp", "gn")]
    names += [f"v(xs{name}.th{bit}s)" for name in SLICERS for bit in range(len(UNIT_OHMS))]
    table = read_wrdata(os.path.join(folder, "settle.txt"), names)
    results, trim_step = analyse(table, rfactor)
    for kind in ("thr", "trim"):
        for start, name, seconds in results[kind]:
            print(f"# {kind} step of slicer {name} at {1e9 * start:.0f} ns settles in {1e9 * seconds:.3f} ns")
    for start, name, kind, steps in results["disturb"]:
        print(f"# slicer {name} {kind} moves {steps:.3f} steps after the step at {1e9 * start:.0f} ns")
    for name, kind, seconds in results["power_up"]:
        print(f"# slicer {name} {kind} settles {1e9 * seconds:.3f} ns after the supply starts")
    print(f"# trim step {1e3 * trim_step:.3f} mV between the gates")
    for name, value in figures(results).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
