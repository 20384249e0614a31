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
    t = table["time"]
    slicer = 1e3 * (table["v(xrx.sp)"] - table["v(xrx.sn)"])
    flight = figures["flight_ns"] * 1e-9
    phases = np.arange(-0.5 * UI, 2.5 * UI, 1e-12)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    for k in range(figures["first_bit"], figures["last_bit"] + 1):
        at = summary["start"] + k * UI + flight + phases
        if at[-1] > t[-1]:
            break
        colour = "tab:red" if bits[k - 1] else "tab:blue"
        axes.plot(1e12 * phases, np.interp(at, t, slicer), color=colour, lw=0.3, alpha=0.4)
    axes.axhline(1e3 * summary["thr_high"], color="tab:red", lw=1, ls="--", label="thr after a 1")
    axes.axhline(1e3 * summary["thr_low"], color="tab:blue", lw=1, ls="--", label="thr after a 0")
    axes.set_xlabel("time after the bit reaches the pads (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"lane bench, {summary['corner']}, schematic, {figures['bits']} bits: "
                   f"inner eye {figures['inner_eye_mv']:.0f} mV, {figures['inner_eye_ui']:.2f} UI",
                   fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
