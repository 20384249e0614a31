#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from agrrx.channel import AC_FILE, LOSS_FREQUENCY, TRAN_FILE, pulse_error_pct, pulse_from_s21, sdd21_db  # noqa: E402
from agrrx.waves import read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "channel.sp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"


def run_deck(folder):
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)

    # ngspice can exit with 0 after an error, so the log is read as well
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {DECK}, see {folder / 'run.log'}")


def draw(folder, label, output):
    ac = read_wrdata(folder / AC_FILE, ["frequency", "source_re", "source_im", "load_re", "load_im"])
    tran = read_wrdata(folder / TRAN_FILE, ["time", "pulse_source", "pulse_load"])
    freq = ac["frequency"]
    source = ac["source_re"] + 1j * ac["source_im"]
    load = ac["load_re"] + 1j * ac["load_im"]
    s21 = 2 * load / source
    loss = -sdd21_db(freq, source, load, LOSS_FREQUENCY)

    t = tran["time"]
    predicted = pulse_from_s21(freq, s21, t, tran["pulse_source"], t)
    simulated = tran["pulse_load"]
    peak = t[np.argmax(simulated)]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.4), dpi=90)

    # LOSS
    band = freq <= 20e9
    left.plot(freq[band] / 1e9, 20 * np.log10(np.abs(s21[band])), color="tab:blue")
    left.plot([LOSS_FREQUENCY / 1e9], [-loss], "o", color="tab:red")
    left.annotate(f"{-loss:.2f} dB at 8 GHz", (LOSS_FREQUENCY / 1e9, -loss),
                  textcoords="offset points", xytext=(8, 8))
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("SDD21 (dB)")
    left.set_xlim(0, 20)
    left.grid(True, alpha=0.4)

    # PULSE
    window = (t > peak - 0.3e-9) & (t < peak + 1.2e-9)
    error = pulse_error_pct(simulated, predicted)
    right.plot(t[window] * 1e9, simulated[window] * 1e3, color="tab:blue", label="transient")
    right.plot(t[window] * 1e9, predicted[window] * 1e3, "--", color="tab:orange",
               label=f"inverse FFT of S21 ({error:.2f}% off)")
    right.set_xlabel("time (ns)")
    right.set_ylabel("load (mV per 1 V source)")
    right.grid(True, alpha=0.4)
    right.legend(loc="upper right", fontsize=8)

    figure.suptitle(f"Board channel, {label}", fontsize=10)
    figure.text(0.99, 0.01, "doc/plots/channel_plot.py", ha="right", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="SDD21 and one-UI pulse response of the board channel")
    parser.add_argument("run_folder", nargs="?", type=Path,
                        help="a signoff run folder of bench channel; without it the deck is run here")
    parser.add_argument("--output", type=Path, default=Path(__file__).with_name("channel_loss.png"))
    arguments = parser.parse_args()

    if arguments.run_folder:
        folder = arguments.run_folder.resolve()
        draw(folder, f"benches/channel.sp at {folder.name}", arguments.output)
        return

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        run_deck(folder)
        draw(folder, "benches/channel.sp in plain ngspice (no corner applies to the board part)",
             arguments.output)


if __name__ == "__main__":
    main()
