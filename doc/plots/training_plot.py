#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TRACE_GLOB = "build/signoff/*/spec/model/tt_0p700v_25c*/model_trace.txt"
SEQUENCER = ROOT / "rtl" / "rx_sequencer.sv"
COLUMNS = ("word_clock", "state", "trim_eh", "trim_oh", "trim_el", "trim_ol",
           "thr_eh", "thr_oh", "thr_el", "thr_ol")
# the odd slicers are dashed because they often hold the same code as the even ones
SLICER_STYLES = {"eh": ("tab:red", "-", 1.8), "el": ("tab:blue", "-", 1.8),
                 "oh": ("tab:orange", "--", 1.1), "ol": ("tab:cyan", "--", 1.1)}
STATE_COLOURS = {"idle": "white", "cal low end": "#e8e8e8", "cal high end": "#d0d0d0", "cal track": "#f3e6c8",
                 "lock": "#d8ecd8", "train": "#dde6f5", "hold": "#f0f0f0", "fail": "#f5d0d0"}


def newest_trace(root=ROOT):
    traces = sorted(root.glob(TRACE_GLOB), key=lambda path: path.stat().st_mtime)
    if not traces:
        raise FileNotFoundError(f"no model trace matches {TRACE_GLOB}; "
                                "run `signoff sim signoff/agrrx.toml model --corner tt_0p700v_25c` first")
    return traces[-1]


def read_trace(path):
    rows = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != len(COLUMNS) or not all(re.fullmatch(r"-?\d+", word) for word in words):
            raise ValueError(f"{path} line {line_number}: not {len(COLUMNS)} integers")
        rows.append([int(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: the trace holds no word clock")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: word clocks go backwards")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def state_names(path=SEQUENCER):
    """rx_sequencer's state encoding, StCalLowEnd = 3'd1 read as {1: 'cal low end'}."""
    found = re.findall(r"\bSt(\w+)\s*=\s*3'd(\d)", path.read_text())
    names = {int(code): re.sub(r"(?<!^)(?=[A-Z])", " ", name).lower() for name, code in found}
    if len(names) != 8:
        raise ValueError(f"{path}: found {len(names)} of the sequencer's eight states")
    return names


def corner_of(trace):
    params = trace.with_name("model_params.txt")
    if params.is_file():
        for line in params.read_text().splitlines():
            if line.startswith("corner "):
                return line.split()[1]
    return trace.parent.name


def draw(trace, output):
    data = read_trace(trace)
    names = state_names()
    clocks = data["word_clock"]
    end = clocks[-1] + max(10, (clocks[-1] - clocks[0]) // 40)
    steps = np.append(clocks, end)

    figure, (trims, thresholds) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), dpi=100)

    # STATES
    change = np.flatnonzero(np.diff(data["state"])) + 1
    starts = np.concatenate(([0], change))
    stops = np.append(change, clocks.size)
    shown = set()
    for first, last in zip(starts, stops):
        name = names[int(data["state"][first])]
        for axes in (trims, thresholds):
            axes.axvspan(steps[first], steps[last], color=STATE_COLOURS.get(name, "white"), lw=0,
                         label=None if name in shown or axes is thresholds else name)
            axes.axvline(steps[first], color="gray", lw=0.5, ls=":")
        shown.add(name)

    # CODES
    for axes, kind in ((trims, "trim"), (thresholds, "thr")):
        for slicer, (colour, style, width) in SLICER_STYLES.items():
            values = data[f"{kind}_{slicer}"]
            axes.step(steps, np.append(values, values[-1]), where="post", color=colour, ls=style, lw=width,
                      label=slicer if kind == "thr" else None)
        axes.set_ylabel(f"{kind} code")
        axes.grid(True, axis="y", alpha=0.3)
    trims.set_ylim(-70, 70)
    limit = max(8, int(np.abs(np.stack([data[f"thr_{s}"] for s in SLICER_STYLES])).max()) + 8)
    thresholds.set_ylim(-limit, limit)
    thresholds.set_xlim(0, end)
    thresholds.set_xlabel("word clocks after start (500 MHz)")

    for axes, title in ((trims, "state"), (thresholds, "slicer")):
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, title=title, title_fontsize=7,
                    frameon=False)
    figure.suptitle(f"Offset calibration and threshold training of rx_logic on the model, {corner_of(trace)}",
                    fontsize=9)
    figure.text(0.99, 0.01, "doc/plots/training_plot.py", ha="right", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="thr and trim codes of the slicers while rx_logic trains")
    parser.add_argument("trace", nargs="?", type=Path,
                        help=f"model bench trace; without it the newest {TRACE_GLOB}")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("training_trace.png"))
    arguments = parser.parse_args()
    trace = arguments.trace.resolve() if arguments.trace else newest_trace()
    draw(trace, arguments.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"training_plot: {error}")
