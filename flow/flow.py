#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RUN_PATH = Path("asap7") / "agrrx" / "base"
WORD_CLOCK = "clk_word"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_MINUTES = 85
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The asap7 platform's time unit is the picosecond: in the SDC, the reports
# and the metrics.
PS_PER_NS = 1000.0


class FlowError(RuntimeError):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# WRITTEN SDC

def clock_period_ns(sdc, clock):
    """Period of one clock, from the create_clock line of an SDC that OpenSTA wrote, in ns."""
    lines = [line for line in sdc.splitlines()
             if line.startswith("create_clock ") and re.search(rf"-name {re.escape(clock)}(\s|$)", line)]
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} create_clock lines for {clock} in the SDC")
    match = re.search(rf"-period ({NUMBER})(\s|$)", lines[0])
    if match is None:
        raise FlowError(f"no period on '{lines[0]}'")
    period = float(match.group(1)) / PS_PER_NS
    if period <= 0:
        raise FlowError(f"period {period} ns on '{lines[0]}'")
    return period


def derate_pct(sdc):
    """Smaller of the early and late derates of an SDC, in % from 1."""
    early, late = [], []
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate((?: -\w+)*) -(early|late)((?: -\w+)*) ({NUMBER})((?: \S+)*)",
                             line.strip())
        if match is None:
            raise FlowError(f"unparsed derate line '{line}'")
        factor = float(match.group(4))
        if match.group(2) == "early":
            early.append(100 * (1 - factor))
        else:
            late.append(100 * (factor - 1))
    if not early or not late:
        raise FlowError("the SDC sets no early or no late derate")
    return min(early + late)


# CORNER SLACK REPORT

def corner_slacks(report):
    """{(corner, check): worst slack in ns} from the flow's report of slack by corner and path group."""
    slacks = {}
    section = None
    for line in report.splitlines():
        text = line.strip()
        header = re.fullmatch(r"Corner: (\S+) (setup|hold)", text)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise FlowError(f"corner {section[0]} {section[1]} is reported twice")
            slacks[section] = []
        elif not text or re.fullmatch(r"Group\s+Slack", text) or re.fullmatch(r"-+", text):
            continue
        elif section is None:
            raise FlowError(f"unparsed line '{text}' ahead of the first corner")
        else:
            row = re.fullmatch(rf"(\S+)\s+({NUMBER})", text)
            if row is None:
                raise FlowError(f"unparsed line '{text}' under corner {section[0]} {section[1]}")
            slacks[section].append(float(row.group(2)))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise FlowError(f"the report gives no {check} slack at the {corner} corner")
            worst[corner, check] = min(values) / PS_PER_NS
    return worst


# METRICS

def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"the flow's metrics hold no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is '{value}', not a number")
    return value


def route_violations(metrics):
    count = metric(metrics, "detailedroute__route__drc_errors")
    if count != int(count) or count < 0:
        raise FlowError(f"detailedroute__route__drc_errors is {count}")
    return int(count)


def check_worst(slacks, metrics):
    """The corners' worst must be the flow's own worst over both corners."""
    for check in CHECKS:
        flow = metric(metrics, f"finish__timing__{check}__ws") / PS_PER_NS
        corners = min(slacks[corner, check] for corner in CORNERS)
        if abs(flow - corners) > 0.001:
            raise FlowError(f"worst {check} slack {corners:.4f} ns over the corners, {flow:.4f} ns in the metrics")


# FLOW RUN

def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the flow's Makefile")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")

    # a result must never come from an earlier run
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", "finish"]
    # The flow's make must not inherit the settings of a make that runs this script.
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    # Idle OpenMP threads sleep instead of spinning: beside eight busy
    # processes, global placement on eight threads took 114 s and 412
    # CPU-seconds with spinning threads and 41 s and 36 with sleeping ones
    # (doc/design_notes.rst).
    environment["OMP_WAIT_POLICY"] = "PASSIVE"
    log = work / "flow.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow ran past {TIMEOUT_MINUTES} minutes; see {log}")
    if status != 0:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise FlowError(f"the flow exited {status}; see {log}\n{tail}")


def figures(work):
    results = work / "results" / RUN_PATH
    reports = work / "reports" / RUN_PATH
    logs = work / "logs" / RUN_PATH
    sdc = read(results / "6_final.sdc")
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    check_worst(slacks, json.loads(read(logs / "6_report.json")))
    return {
        "word_period_ns": clock_period_ns(sdc, WORD_CLOCK),
        "derate_pct": derate_pct(sdc),
        "setup_slack_slow_ns": slacks["slow", "setup"],
        "hold_slack_slow_ns": slacks["slow", "hold"],
        "setup_slack_fast_ns": slacks["fast", "setup"],
        "hold_slack_fast_ns": slacks["fast", "hold"],
        "route_violations": route_violations(json.loads(read(logs / "5_2_route.json"))),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) if folder else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    cores = os.environ.get("NUM_CORES", str(os.cpu_count() or 1))
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES is '{cores}'")

    run_flow(work.resolve(), int(cores))
    values = figures(work.resolve())
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
