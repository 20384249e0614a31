import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from agrrx.logicbench import UNLOCKED, parse_margin_table  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DEFAULT_LOG = ROOT / "build/signoff/agrrx/spec/logic/tt_0p700v_25c/tb_logic.log"
PARAMS = ROOT / "tests/cases/model_tt.txt"


def thr_table(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] == "thr_table":
            count = int(words[1])
            values = [float(word) for word in words[2:]]
            if len(values) != 2 * count:
                raise ValueError(f"{path}: thr_table holds {len(values)} values for {count} codes")
            return np.array(values[0::2]), np.array(values[1::2])
    raise ValueError(f"{path} has no thr_table")


def main(log=DEFAULT_LOG, output=HERE / "margin_scan.png"):
    scan = parse_margin_table(Path(log).read_text())
    codes, millivolts = thr_table(PARAMS)
    errors = np.array(scan["errors"], dtype=float)
    if np.any(errors == UNLOCKED):
        raise ValueError("the scan holds points measured without lock or saturated")
    bits = 32 * scan["words"]
    offsets = scan["step"] * (np.arange(errors.size) - errors.size // 2)
    trained = scan["thr_eh"]
    shifted = np.clip(trained + offsets, -127, 127)
    offset_mv = np.interp(shifted, codes, millivolts) - np.interp(trained, codes, millivolts)
    ratio = errors / bits
    floor = 0.5 / bits

    # zero counts sit at half a count, since a log axis has no zero
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    counted = errors > 0
    axes.semilogy(offset_mv, np.where(counted, ratio, floor), "-", color="tab:blue", lw=0.8)
    axes.semilogy(offset_mv[counted], ratio[counted], "o", color="tab:blue", ms=4, label="errors counted")
    axes.semilogy(offset_mv[~counted], np.full((~counted).sum(), floor), "o", mfc="white", color="tab:green", ms=4,
                  label=f"no error in {bits:,} bits")
    axes.axvline(0.0, color="black", lw=0.8, label="trained codes")
    axes.set_xlabel("threshold offset of all four slicers (mV at slicer eh, from the thr table)")
    axes.set_ylabel("errors per bit")
    axes.set_ylim(floor / 3, 1.0)
    axes.set_title(f"margin scan by rx_logic, logic bench on the model at tt_0p700v_25c\n"
                   f"PRBS7, {scan['step']} codes a step, {bits:,} bits a point, trained thr_eh {trained}",
                   fontsize=8)
    axes.legend(fontsize=7, loc="center left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
