import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from agrrx.lane import UI  # noqa: E402
from agrrx.waves import read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
DEFAULT_RUN = HERE.parents[1] / "build/signoff/agrrx/spec/lane/tt_0p700v_25c"


def main(run=DEFAULT_RUN, output=HERE / "eye_typical.png"):
    run = Path(run)
    summary = json.loads((run / "lane_summary.json").read_text())
    table = read_wrdata(run / "lane.txt", names=["v(xrx.sp)", "v(xrx.sn)"])
    figures = summary["figures"]
    bits = np.array(summary["bits"])
    instants = np.array(summary["sampling_instants"])
    first, last = figures["first_bit"], figures["last_bit"]
    if instants.size != last - first + 1:
        raise ValueError("the summary holds no sampling instant for every compared bit")
    t = table["time"]
    slicer = 1e3 * (table["v(xrx.sp)"] - table["v(xrx.sn)"])
    offsets = np.arange(-UI, UI, 1e-12)

    # each bit about the instant its own clock rose at the slicer pins
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    for index, instant in zip(range(first, last + 1), instants):
        colour = "tab:red" if bits[index - 1] else "tab:blue"
        axes.plot(1e12 * offsets, np.interp(instant + offsets, t, slicer), color=colour, lw=0.3, alpha=0.4)
    axes.axhline(1e3 * summary["thr_high"], color="tab:red", lw=1, ls="--", label="thr after a 1")
    axes.axhline(1e3 * summary["thr_low"], color="tab:blue", lw=1, ls="--", label="thr after a 0")
    axes.axvline(0.0, color="black", lw=0.8, label="sampling instant")
    best = figures["best_phase_ps"] - 1e12 * (instants[0] - summary["start"] - first * UI)
    axes.axvline(best, color="grey", lw=0.8, ls=":", label="best phase")
    axes.set_xlabel("time after the bit's own clock edge at the slicer pins (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"lane bench, {summary['corner']}, {summary['channel']} channel, schematic, {figures['bits']} bits\n"
                   f"inner eye {figures['inner_eye_mv']:.0f} mV, {figures['inner_eye_ui']:.2f} UI at the sampling "
                   f"instant, {figures['best_eye_mv']:.0f} mV at the best phase", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
