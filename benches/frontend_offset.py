#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from agrrx.mismatch import with_threshold_offsets  # noqa: E402

MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "asap7/models"


def spiceinit():
    return f"set num_threads=1\nset ng_nomodcheck\nosdi {kit() / 'osdi/bsimcmg.osdi'}\n"


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/agrrx.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner {name}")


def deck(entry, seed, sigma_vt):
    rng = np.random.default_rng(seed)
    cells = []
    for name in ("termination", "bias", "ctle", "gain"):
        text = (ROOT / "circuits" / f"{name}.sp").read_text()
        cells.append(with_threshold_offsets(text, rng, sigma_vt) if name in ("bias", "ctle", "gain") else text)
    params = " ".join(f"{key}={value}" for key, value in entry["params"].items())
    models = kit() / "ngspice" / MODELS[entry["process"]]
    return f"""* front-end offset with cal asserted, seed {seed}
.include {models}
.param vdd={entry['vdd']} {params}
.temp {entry['temp']}
{chr(10).join(cells)}
Vdd vdd 0 {{vdd}}
Vcal cal 0 {{vdd}}
* a live far end: 200 mV of differential at the pads
Vpadp pads 0 0.55
Vpadn padr 0 0.35
Rpadp pads padp 50
Rpadn padr padn 50
Xterm padp padn tp tn vcm cal vdd 0 termination
Xbias nbias vdd 0 bias
Xctle tp tn cp cn vdd vdd vdd nbias vdd 0 ctle
Xgain cp cn sp sn nbias vdd 0 gain
.options klu rshunt=1e9
.control
op
print v(sp)-v(sn)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description="CTLE, gain-stage and bias offset at the slicer input")
    parser.add_argument("--corner", default="tt_0p700v_25c")
    parser.add_argument("--seeds", type=int, default=16)
    parser.add_argument("--folder", default="build/frontend_offset")
    args = parser.parse_args()
    entry = corner(args.corner)
    folder = ROOT / args.folder / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    offsets = []
    for seed in range(args.seeds):
        path = folder / f"seed{seed}.sp"
        path.write_text(deck(entry, 1000 + seed, entry["params"]["sigma_vt_mv"] * 1e-3))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        found = re.search(r"v\(sp\)-v\(sn\) = (\S+)", result.stdout)
        if result.returncode != 0 or not found or "error" in result.stdout.lower():
            raise SystemExit(f"seed {seed} failed; see {path}")
        offsets.append(1e3 * float(found.group(1)))
        print(f"seed_{seed}_mv = {offsets[-1]:.3f}")
    offsets = np.array(offsets)
    print(f"seeds = {offsets.size}")
    print(f"offset_sigma_mv = {np.std(offsets):.3f}")
    print(f"offset_worst_mv = {np.max(np.abs(offsets)):.3f}")


if __name__ == "__main__":
    main()
