import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from agrrx.prbs import nrz_pwl, pwl_text
from agrrx.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
TX_EDGE = 20e-12
TX_SWING = 0.4          # open-circuit volts per leg, 400 mVppd into 50 ohm
TX_CM = 0.45
PAD_CAP = "150f"
CLOCK_EDGE = 15e-12
SOURCE_OHMS = 50
POWER_RAMP = 200e-12

LEVELS = ("circuits/dfe.sp", "circuits/demux.sp", "circuits/rx_lane.sp")
CHANNEL = "benches/parts/board_channel.sp"
# files to include and the subcircuit the transmitter drives; the long channel
# reuses the board channel's section
CHANNELS = {
    "board": ((CHANNEL,), "board_channel"),
    "long": ((CHANNEL, "benches/parts/long_channel.sp"), "long_channel"),
}
SLICERS = ("eh", "el", "oh", "ol")
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no convergence",
            "simulation interrupted", "fatal", "not a valid", "unknown subckt", "could not find")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    channel: str = "board"

    @classmethod
    def from_environ(cls, bench):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"{bench}: {', '.join(missing)} not set; run it through signoff")
        if not os.environ.get("PDK_ROOT"):
            raise SystemExit(f"{bench}: PDK_ROOT is not set")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SystemExit(f"{bench}: {path} is missing")
        corner.folder.mkdir(parents=True, exist_ok=True)
        osdi = Path(os.environ["PDK_ROOT"]) / "asap7/models/osdi/bsimcmg.osdi"
        (corner.folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
        return corner


def code_bits(value, width):
    """Sign-magnitude bits of a signed code, MSB first."""
    limit = (1 << (width - 1)) - 1
    if abs(value) > limit:
        raise ValueError(f"code {value} exceeds {width}-bit sign-magnitude")
    magnitude = [(abs(value) >> bit) & 1 for bit in range(width - 2, -1, -1)]
    return [1 if value < 0 else 0] + magnitude


def boost_bits(boost):
    if not 0 <= boost < 8:
        raise ValueError(f"boost {boost} is not a 3-bit code")
    return [(boost >> bit) & 1 for bit in (2, 1, 0)]


def tie(bits):
    return " ".join("vdd" if bit else "0" for bit in bits)


def slicer_codes(trim, thr):
    return tie(code_bits(trim, 7) + code_bits(thr, 8))


def lane_codes(trims, thresholds):
    """Pins of the four slicers in rx_lane order, from dicts keyed eh, el, oh, ol."""
    return " ".join(slicer_codes(trims[name], thresholds[name]) for name in SLICERS)


def deck_head(corner, title, levels=True, channel=False):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    if levels:
        lines += [f".include {ROOT / level}" for level in LEVELS]
    if channel:
        lines += [f".include {ROOT / path}" for path in channel_parts(corner.channel)[0]]
    # power-up ramp: every run starts from zero with uic, so no operating point
    # of the latches and cross-coupled stages is needed
    lines.append(f"Vdd vdd 0 PWL(0 0 {POWER_RAMP:.3g} {{vdd}})")
    return lines


def channel_parts(channel):
    if channel not in CHANNELS:
        raise ValueError(f"no channel {channel!r}; the channels are {', '.join(CHANNELS)}")
    return CHANNELS[channel]


def transmitter(bits, start, tag="", breakpoints=True, channel="board"):
    """Bench transmitter: 50 ohm per leg, 20 ps edges, 150 fF at its pads."""
    high, low = TX_CM + TX_SWING / 2, TX_CM - TX_SWING / 2
    positive = nrz_pwl(bits, UI, TX_EDGE, low, high, start)
    negative = nrz_pwl(bits, UI, TX_EDGE, high, low, start)
    if breakpoints:
        sources = [f"Vtxp{tag} txsp{tag} 0 PWL({pwl_text(positive)})",
                   f"Vtxn{tag} txsn{tag} 0 PWL({pwl_text(negative)})"]
    else:
        sources = [f"Btxp{tag} txsp{tag} 0 V=pwl(time, {pwl_list(positive)})",
                   f"Btxn{tag} txsn{tag} 0 V=pwl(time, {pwl_list(negative)})"]
    return sources + transmitter_load(tag, channel)


def pwl_list(points):
    return ", ".join(f"{t:.6g}, {v:.6g}" for t, v in points)


def transmitter_load(tag="", channel="board"):
    subcircuit = channel_parts(channel)[1]
    return [
        f"Rtxp{tag} txsp{tag} txp{tag} {SOURCE_OHMS}",
        f"Rtxn{tag} txsn{tag} txn{tag} {SOURCE_OHMS}",
        f"Ctxp{tag} txp{tag} 0 {PAD_CAP}",
        f"Ctxn{tag} txn{tag} 0 {PAD_CAP}",
        f"Xchannel{tag} txp{tag} txn{tag} padp{tag} padn{tag} {subcircuit}",
        f"Cpadp{tag} padp{tag} 0 {PAD_CAP}",
        f"Cpadn{tag} padn{tag} 0 {PAD_CAP}",
    ]


def clock_source(name, node, period, delay, inverted=False, vdd="{vdd}", breakpoints=True):
    """Square wave through a source resistor, 50% duty at the 50% level.

    Without breakpoints the same trapezoid comes from a B source. ngspice cuts
    its step to a tenth after every corner of a PULSE source, and in the lane
    those extra steps cost a quarter of the run.
    """
    width = period / 2 - CLOCK_EDGE
    low, high = (vdd, 0) if inverted else (0, vdd)
    if breakpoints:
        source = (f"V{name} {node}s 0 PULSE({low} {high} {delay:.6g} {CLOCK_EDGE:.3g} {CLOCK_EDGE:.3g} "
                  f"{width:.6g} {period:.6g})")
    else:
        phase = f"(time-{delay:.6g}-{period:.6g}*floor((time-{delay:.6g})/{period:.6g}))"
        shape = (f"max(0,min(min({phase}/{CLOCK_EDGE:.3g},1),"
                 f"({period / 2 + CLOCK_EDGE:.6g}-{phase})/{CLOCK_EDGE:.3g}))")
        source = f"B{name} {node}s 0 V=time<{delay:.6g} ? {low} : {low}+({high}-{low})*{shape}"
    return [source, f"R{name} {node}s {node} {SOURCE_OHMS}"]


def control(tstop, step, vectors, output):
    # only the written vectors are kept: all nodes of the whole lane take 3.7 GB
    return [
        f".save {' '.join(vectors)}",
        ".options reltol=1e-3 rshunt=1e9 klu",
        f".tran {step:.3g} {tstop:.6g} 0 {step:.3g} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
    ]


def log_failures(text):
    """Failure words in an ngspice log, less a singular matrix printed as a warning.

    A singular matrix met during gmin or source stepping is printed as a
    warning, and the stepping that follows it either completes or prints its
    own failure.
    """
    lines = [line for line in text.lower().splitlines()
             if not (line.lstrip().startswith("warning") and "singular matrix" in line)]
    body = "\n".join(lines)
    return [word for word in FAILURES if word in body]


def run_spice(corner, name, lines, outputs, tstop=None, reader=read_wrdata):
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n.end\n")
    log = corner.folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    bad = log_failures(log.read_text())
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck.name} failed (exit {result.returncode}, {bad}); see {log}")
    tables = []
    for output in outputs:
        path = corner.folder / output
        if not path.is_file():
            raise SimulationError(f"{deck.name} wrote no {output}; see {log}")
        table = reader(path)
        # ngspice can end a transient early with exit 0 and no message
        if tstop is not None and table["time"][-1] < tstop * (1 - 1e-6):
            raise SimulationError(f"{deck.name} stopped at {table['time'][-1]:.4g} s of {tstop:.4g} s; see {log}")
        tables.append(table)
    return tables
