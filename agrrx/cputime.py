import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = "build/signoff/agrrx"
LOGS = ("command.log", "run.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A command bench prints the CPU time of its children; a deck prints
# ngspice's own analysis time through `rusage time`.
COMMAND = re.compile(rf"^\s*cpu_minutes\s*=\s*({NUMBER})\s*$", re.MULTILINE)
DECK = re.compile(rf"^\s*Total analysis time \(seconds\)\s*=\s*({NUMBER})\s*$", re.MULTILINE)


class CpuError(ValueError):
    pass


def run_minutes(log):
    """CPU-minutes of one run from its log text."""
    command = COMMAND.findall(log)
    deck = DECK.findall(log)
    if command and deck:
        raise CpuError("the log holds both a bench's cpu_minutes and ngspice's analysis time")
    if len(command) > 1:
        raise CpuError("cpu_minutes is printed more than once")
    if command:
        return float(command[0])
    if deck:
        return sum(float(value) for value in deck) / 60
    raise CpuError("the log gives no CPU time")


def label(parts):
    """Table row of a run folder, from its path below the sign-off folder."""
    parts = list(parts)
    if "faults" in parts:
        index = parts.index("faults")
        if index + 1 >= len(parts) - 1:
            raise CpuError(f"fault run folder {'/'.join(parts)} names no fault")
        return f"fault {parts[index + 1]}"
    if "spec" in parts:
        index = parts.index("spec")
        if index + 2 > len(parts) - 1:
            raise CpuError(f"run folder {'/'.join(parts)} names no bench")
        return parts[index + 1]
    raise CpuError(f"run folder {'/'.join(parts)} is neither a bench nor a fault run")


def table(folder):
    """{row: (runs, CPU-minutes)} over every run log below folder."""
    folder = Path(folder)
    # a command bench writes command.log, a deck run.log
    # a bench run's folder is spec/BENCH/CORNER, also below a fault's own run
    runs = sorted({log.parent for name in LOGS for log in folder.rglob(name)
                   if len(log.relative_to(folder).parts) >= 4 and log.relative_to(folder).parts[-4] == "spec"})
    if not runs:
        raise CpuError(f"no run logs below {folder}")
    logs = [next(run / name for name in LOGS if (run / name).is_file()) for run in runs]
    rows = {}
    for log in logs:
        parts = log.relative_to(folder).parts
        name = label(parts)
        try:
            minutes = run_minutes(log.read_text(errors="replace"))
        except CpuError as error:
            raise CpuError(f"{log.relative_to(folder)}: {error}") from None
        runs, total = rows.get(name, (0, 0.0))
        rows[name] = (runs + 1, total + minutes)
    return rows


def markdown(rows):
    lines = ["| Bench or fault | Runs | CPU-minutes |", "|---|---|---|"]
    for name in sorted(rows, key=lambda key: (key.startswith("fault "), key)):
        runs, minutes = rows[name]
        lines.append(f"| {name} | {runs} | {minutes:.1f} |")
    lines.append(f"| all | {sum(runs for runs, _ in rows.values())} | "
                 f"{sum(minutes for _, minutes in rows.values()):.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU-minutes per bench of a sign-off run")
    parser.add_argument("folder", nargs="?", default=str(ROOT / FOLDER))
    args = parser.parse_args(argv)
    print(markdown(table(args.folder)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CpuError as error:
        print(f"cputime: {error}", file=sys.stderr)
        sys.exit(1)
