import argparse
import json
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from agrrx.wires2x import ReportError, load_config, read_config

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/agrrx.toml"
FOLDER = "build/crossed"
REPORT = "doc/crossed_corners.rst"
JOBS = 4
WIREFACTORS = (1.0, 2.0)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Bench:
    name: str
    processes: int          # ngspice processes one run keeps busy
    figures: tuple = ()     # printed figures shown beside the rows


@dataclass(frozen=True)
class Crossing:
    name: str
    base: str               # locked corner whose process is kept
    vdd: float
    temp: float
    rfactor: float
    cfactor: float

    def settings(self, wirefactor):
        return {"vdd": self.vdd, "temp": self.temp, "rfactor": self.rfactor,
                "cfactor": self.cfactor, "wirefactor": wirefactor}


# BENCHES
# The shortest sign-off bench of each block. The model and demux benches run
# two ngspice workers at once, so each takes two of the runner's slots.
BENCHES = (
    Bench("clock", 1, ("insertion_ps", "swing_mv", "power_uw")),
    Bench("dfe", 1, ("errors", "loop_ps", "pdfe_uw")),
    Bench("slicer", 1),
    Bench("frontend", 1),
    Bench("cal_residual", 1),
    Bench("demux", 2),
    Bench("model", 2, ("training_cycles", "class_level_fs", "eye_mv")),
)

# CROSSINGS
CROSSINGS = (
    Crossing("ss_0p665v_m40c_fast_passives", "ss_0p665v_m40c", 0.665, -40, 0.85, 0.90),
    Crossing("ss_0p665v_125c_fast_passives", "ss_0p665v_125c", 0.665, 125, 0.85, 0.90),
    Crossing("ff_0p665v_125c", "ff_0p735v_m40c", 0.665, 125, 0.85, 0.90),
    Crossing("ff_0p665v_m40c_slow_passives", "ff_0p735v_m40c", 0.665, -40, 1.15, 1.10),
    Crossing("ff_0p665v_125c_slow_passives", "ff_0p735v_m40c", 0.665, 125, 1.15, 1.10),
    Crossing("ff_0p735v_m40c_slow_passives", "ff_0p735v_m40c", 0.735, -40, 1.15, 1.10),
    Crossing("ff_0p735v_125c_slow_passives", "ff_0p735v_m40c", 0.735, 125, 1.15, 1.10),
)


class OutputError(ValueError):
    pass


def run_name(bench, crossing, wirefactor):
    return f"crossed_{bench.name}_{crossing.name}_wires{wirefactor:g}x"


def command(config_path, bench, crossing, wirefactor):
    words = ["signoff", "sim", str(config_path), bench.name, "--corner", crossing.base]
    for key, value in crossing.settings(wirefactor).items():
        words += ["--at", f"{key}={value:g}"]
    return words


# OUTPUT OF SIGNOFF SIM

ROW = re.compile(r"^row (?P<name>\w+), (?P<status>met|missed|measured|not measured)"
                 r"(?: on the (?P<netlist>[\w ]+?))?: (?P<detail>.*)$")
ROW_VALUE = re.compile(rf"^(?P<value>{NUMBER})(?: (?P<unit>[^()]*?))? \((?P<limit>[^()]*)\) at (?P<where>[^;]+)"
                       rf"(?:; (?P<count>\d+) values from (?P<low>{NUMBER}) to (?P<high>{NUMBER}))?$")
FIGURE = re.compile(r"^(\w+)=([^\s,=]+)$")
END = "Not a sign-off."
TIMED_OUT = "had not finished after"


@dataclass
class RowResult:
    name: str
    status: str             # met, missed, measured, not measured
    value: float | None
    unit: str
    limit: str
    where: str
    detail: str
    count: int = 1
    low: float | None = None
    high: float | None = None


@dataclass
class Output:
    where: str = ""
    figures: dict = field(default_factory=dict)
    failure: str = ""
    rows: list = field(default_factory=list)
    error: str = ""         # SIGNOFF ERROR line
    ended: bool = False


def parse_output(text, bench):
    """What one `signoff sim` printed for one bench and one variant."""
    output = Output()
    summary = re.compile(rf"^{re.escape(bench)} (?P<where>[^:]+): (?P<rest>.*)$")
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("SIGNOFF ERROR:"):
            output.error = line[len("SIGNOFF ERROR:"):].strip()
            continue
        if line.startswith(END):
            output.ended = True
            continue
        match = ROW.match(line)
        if match:
            output.rows.append(parse_row(match, number))
            continue
        if line.startswith("row "):
            raise OutputError(f"line {number}: a row line that is not understood: {line}")
        match = summary.match(line)
        if match:
            if output.where:
                raise OutputError(f"line {number}: a second summary line; one variant a run is expected")
            output.where = match["where"]
            figures = parse_figures(match["rest"])
            if figures is None:
                output.failure = match["rest"]
            else:
                output.figures = figures
            continue
        raise OutputError(f"line {number}: not understood: {line}")
    return output


def parse_row(match, number):
    status, detail = match["status"], match["detail"]
    if status == "not measured":
        return RowResult(match["name"], status, None, "", "", "", detail)
    value = ROW_VALUE.match(detail)
    if not value:
        raise OutputError(f"line {number}: the value of row {match['name']} is not understood: {detail}")
    row = RowResult(match["name"], status, float(value["value"]), value["unit"] or "", value["limit"],
                    value["where"].strip(), detail)
    if value["count"]:
        row.count = int(value["count"])
        row.low, row.high = float(value["low"]), float(value["high"])
    return row


def parse_figures(text):
    """{name: text} from 'a=1, b=2..3', or None when the text is a failure message.

    signoff ends a long list with ' and N more'; those figures are in the run's log.
    """
    figures = {}
    text = re.sub(r" and \d+ more$", "", text)
    for part in text.split(", "):
        match = FIGURE.match(part)
        if not match:
            return None
        if match[1] in figures:
            raise OutputError(f"figure {match[1]} printed twice on the summary line")
        figures[match[1]] = match[2]
    return figures


def parse_where(where):
    """Base corner and {key: value} of a where text such as 'ss_0p665v_125c vdd=0.665'."""
    words = where.split()
    if not words:
        raise OutputError("empty where")
    settings = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise OutputError(f"'{where}': {word} is not key=value")
        try:
            settings[key] = float(value)
        except ValueError:
            raise OutputError(f"'{where}': {word} is not a number") from None
    return words[0], settings


def settings_differ(where, crossing, wirefactor):
    """Why a printed where is not the crossing, or '' when it is."""
    base, settings = parse_where(where)
    if base != crossing.base:
        return f"ran at base corner {base}, not {crossing.base}"
    expected = crossing.settings(wirefactor)
    if set(settings) != set(expected):
        return f"ran with {', '.join(sorted(settings))} set, not {', '.join(sorted(expected))}"
    for key, value in expected.items():
        if abs(settings[key] - value) > 1e-9 * max(1.0, abs(value)):
            return f"ran at {key} = {settings[key]:g}, not {value:g}"
    return ""


HEADER_PROCESS = re.compile(r"^\.include \S*7nm_(TT|SS|FF)\.pm\s*$", re.MULTILINE | re.IGNORECASE)


def leading_header(text):
    """The settings block at the top of run.sp or header.spice, up to the cells."""
    lines = []
    for line in text.splitlines():
        if line.split()[:2] == [".include", "cells.spice"]:
            break
        if line.strip() and not line.startswith(("*", ".include ", ".option ", ".temp ", ".param ")):
            break
        lines.append(line)
    return "\n".join(lines)


def header_differs(text, crossing, wirefactor, process):
    """Why a run's SPICE header does not carry the crossing and process, or '' when it does."""
    text = leading_header(text)
    processes = HEADER_PROCESS.findall(text)
    if len(processes) != 1:
        return "the header names no single model card"
    if processes[0].lower() != process:
        return f"the header loads the {processes[0]} card, not the base corner's"
    temp = re.findall(rf"^\.temp ({NUMBER})\s*$", text, re.MULTILINE)
    if len(temp) != 1 or abs(float(temp[0]) - crossing.temp) > 1e-9:
        return f"the header's temperature is {temp or 'absent'}, not {crossing.temp:g}"
    for key, value in crossing.settings(wirefactor).items():
        if key == "temp":
            continue
        found = re.findall(rf"^\.param {key}=({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1 or abs(float(found[0]) - value) > 1e-9 * max(1.0, abs(value)):
            return f"the header's {key} is {found or 'absent'}, not {value:g}"
    return ""


# ONE RUN

@dataclass
class Result:
    bench: Bench
    crossing: Crossing
    wirefactor: float
    state: str                      # ran, crashed, timed out, not run, unreadable, wrong settings
    reason: str = ""
    output: Output | None = None
    cpu_seconds: float | None = None
    commit: str = ""

    @property
    def failed(self):
        return self.state not in ("ran", "not run")


def judge(bench, crossing, wirefactor, record, text, header, process):
    """State of one run from its record (exit code, CPU time), its output and its SPICE header.

    process is the base corner's, which the header's model card must match.
    """
    result = Result(bench, crossing, wirefactor, "ran", cpu_seconds=record.get("cpu_seconds"),
                    commit=record.get("commit", ""))
    try:
        output = parse_output(text, bench.name)
    except OutputError as error:
        result.state, result.reason = "unreadable", str(error)
        return result
    result.output = output
    exit_code = record.get("exit")
    failures = [row.detail for row in output.rows if row.status == "not measured"]
    if output.failure:
        failures.insert(0, output.failure)
    if output.error:
        result.state, result.reason = "crashed", f"signoff refused the run: {output.error}"
    elif any(TIMED_OUT in failure for failure in failures):
        result.state, result.reason = "timed out", failures[0]
    elif failures:
        result.state, result.reason = "crashed", failures[0]
    elif not output.ended or not output.where:
        result.state, result.reason = "crashed", "the output stops before signoff's last line"
    elif exit_code not in (0, 1):
        result.state, result.reason = "crashed", f"signoff exited with {exit_code}"
    elif (exit_code == 1) != any(row.status == "missed" for row in output.rows):
        result.state, result.reason = "crashed", f"signoff exited with {exit_code}, which its rows do not explain"
    if result.state != "ran":
        return result
    wrong = settings_differ(output.where, crossing, wirefactor)
    for row in output.rows:
        wrong = wrong or settings_differ(row.where, crossing, wirefactor)
    for name, key in (("rfactor", "rfactor"), ("cfactor", "cfactor")):
        if name in output.figures and abs(float(output.figures[name]) - getattr(crossing, key)) > 1e-9:
            wrong = wrong or f"the deck echoed {name} = {output.figures[name]}"
    wrong = wrong or (header_differs(header, crossing, wirefactor, process) if header is not None
                      else "no SPICE header found in the run folder")
    if wrong:
        result.state, result.reason = "wrong settings", wrong
    return result


def run_folder(name, bench):
    return ROOT / "build/signoff" / f"{name}.sim.{bench.name}" / "spec" / bench.name


def read_header(name, bench):
    """The SPICE header of the run's one variant: run.sp of a deck, header.spice of a command."""
    folders = sorted(path for path in run_folder(name, bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        return None
    for file in ("run.sp", "header.spice"):
        if (folders[0] / file).is_file():
            return (folders[0] / file).read_text()
    return None


def load_result(folder, bench, crossing, wirefactor, processes):
    name = run_name(bench, crossing, wirefactor)
    record_path, output_path = folder / f"{name}.json", folder / f"{name}.out"
    if not record_path.is_file():
        return Result(bench, crossing, wirefactor, "not run")
    try:
        record = json.loads(record_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        return Result(bench, crossing, wirefactor, "unreadable", f"{record_path.name}: {error}")
    if record.get("error"):
        return Result(bench, crossing, wirefactor, "crashed", record["error"], commit=record.get("commit", ""))
    if not output_path.is_file():
        return Result(bench, crossing, wirefactor, "unreadable", f"{output_path.name} is missing")
    if crossing.base not in processes:
        return Result(bench, crossing, wirefactor, "wrong settings",
                      f"{crossing.base} is not a corner of the configuration")
    return judge(bench, crossing, wirefactor, record, output_path.read_text(), read_header(name, bench),
                 processes[crossing.base])


# RUNNING

def commit():
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise SystemExit(f"crossed: git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short=12", "HEAD")
    return head + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def run_all(jobs, folder, config, slots):
    """Run every job, at most slots ngspice processes at a time; returns nothing, writes records."""
    folder.mkdir(parents=True, exist_ok=True)
    revision = commit()
    waiting = list(jobs)
    running = {}
    free = slots
    try:
        while waiting or running:
            while waiting and (waiting[0][0].processes <= free or not running):
                bench, crossing, wirefactor = waiting.pop(0)
                name = run_name(bench, crossing, wirefactor)
                for suffix in (".json", ".out"):
                    (folder / f"{name}{suffix}").unlink(missing_ok=True)
                scratch = folder / f"{name}.toml"
                scratch.write_text(f'include = "{config}"\nname = "{name}"\n')
                words = command(scratch.relative_to(ROOT) if scratch.is_relative_to(ROOT) else scratch,
                                bench, crossing, wirefactor)
                try:
                    with (folder / f"{name}.out").open("w") as handle:
                        process = subprocess.Popen(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                                   start_new_session=True)
                except OSError as error:
                    record = {"command": " ".join(words), "exit": None, "commit": revision,
                              "error": f"could not start signoff: {error}"}
                    (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
                    print(f"crossed: {name} did not start: {error}", flush=True)
                    continue
                running[process.pid] = (process, bench, name, words)
                free -= bench.processes
                print(f"crossed: started {name}", flush=True)
            if not running:
                continue
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            process, bench, name, words = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            free += bench.processes
            record = {"command": " ".join(words), "exit": process.returncode,
                      "cpu_seconds": round(usage.ru_utime + usage.ru_stime, 1), "commit": revision}
            (folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
            print(f"crossed: {name} exited {process.returncode} after {record['cpu_seconds']} CPU-s", flush=True)
    except KeyboardInterrupt:
        for process, *_ in running.values():
            try:
                os.killpg(process.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
        raise


# REPORT

def minutes(seconds):
    return "" if seconds is None else f"{seconds / 60:.1f}"


def row_text(row, stretch):
    if row.status == "not measured":
        return f"{row.name} not measured"
    text = f"{row.name} {row.status}: {row.value:.4g} {row.unit}".rstrip()
    if row.limit and row.limit != "no limit":
        text += f" ({row.limit})"
    if row.count > 1:
        text += f", {row.count} values from {row.low:.5g} to {row.high:.5g}"
    return text + (", stretch" if stretch else "")


def figure_text(result):
    if result.output is None:
        return ""
    parts = []
    for name in result.bench.figures:
        parts.append(f"{name} {result.output.figures.get(name, 'not printed')}")
    return ", ".join(parts)


def render(results, rows, benches, crossings):
    commits = sorted({result.commit for result in results if result.commit})
    lines = [
        "..",
        "   Generated by `make crossed` (python3 -m agrrx.crossed) from the runs under build/crossed/,",
        f"   made on commit {', '.join(commits) if commits else '(none: no run has been made)'}.",
        "   `python3 -m agrrx.crossed --report-only` writes it again without running.",
        "   Edit agrrx/crossed.py, not this file.",
        "",
        "Crossed corners",
        "===============",
        "",
        "The four locked corners move process, supply, temperature and the passives",
        "together. The specification's ranges (0.7 V +-5%, -40 to 125 C, resistors +-15%",
        "and capacitors +-10%) also allow the crossings below, which are the ones most",
        "likely to cost a timing or level margin. Each crossing keeps a locked corner's",
        "process and overrides the rest, for example",
        "",
        "::",
        "",
        "   signoff sim CONFIG BENCH --corner ss_0p665v_125c --at vdd=0.665 --at temp=125 \\",
        "       --at rfactor=0.85 --at cfactor=0.9 --at wirefactor=2",
        "",
        "and each run has its own scratch configuration and run folder. Every block",
        "carries wire capacitance on every local net, so every crossing also runs with",
        "wirefactor = 2. We check that the summary line, every row and the SPICE header",
        "of each run carry the crossing's settings and the base corner's model card.",
        "",
        "The crossings run once per block, outside CI, and gate nothing there. The",
        "corners do not count as closed until every run below has run and met its rows.",
        "Rows with an at of their own (the wirefactor-2 stretch rows, for example) are",
        "printed by `signoff sim` at every variant, and are listed as printed.",
        "",
        "Crossings",
        "---------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Base corner",
        "     - Supply (V)",
        "     - Temperature (C)",
        "     - rfactor",
        "     - cfactor",
    ]
    for crossing in crossings:
        lines += [f"   * - {crossing.name}", f"     - {crossing.base}", f"     - {crossing.vdd:g}",
                  f"     - {crossing.temp:g}", f"     - {crossing.rfactor:g}", f"     - {crossing.cfactor:g}"]
    for bench in benches:
        title = f"Bench {bench.name}"
        lines += ["", title, "-" * len(title), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Crossing", "     - Wirefactor", "     - Run", "     - CPU (min)",
                  "     - Rows", "     - Figures"]
        for result in results:
            if result.bench != bench:
                continue
            state = result.state + (f": {result.reason}" if result.reason else "")
            row_lines = []
            if result.output is not None and result.state == "ran":
                row_lines = [row_text(row, rows[row.name].stretch if row.name in rows else False)
                             for row in result.output.rows]
            lines += [f"   * - {result.crossing.name}", f"     - {result.wirefactor:g}",
                      f"     - {state}", f"     - {minutes(result.cpu_seconds)}".rstrip()]
            if row_lines:
                lines.append(f"     - | {row_lines[0]}")
                lines += [f"       | {text}" for text in row_lines[1:]]
            else:
                lines.append("     -")
            lines.append(f"     - {figure_text(result) if result.state == 'ran' else ''}".rstrip())
    counts = {}
    for result in results:
        counts[result.state] = counts.get(result.state, 0) + 1
    missed = [(result, row) for result in results if result.output is not None and result.state == "ran"
              for row in result.output.rows if row.status == "missed"]
    lines += ["", "Summary", "-------", "",
              f"Of {len(results)} runs, " + ", ".join(f"{count} {state}" for state, count in sorted(counts.items()))
              + "."]
    if missed:
        lines += ["", "Rows missed:", ""]
        for result, row in missed:
            stretch = rows[row.name].stretch if row.name in rows else False
            lines.append(f"- {result.bench.name}, {result.crossing.name}, wirefactor {result.wirefactor:g}: "
                         f"{row_text(row, stretch)}")
    else:
        lines += ["", "No row was missed in the runs that ran."]
    failed = [result for result in results if result.failed]
    if failed:
        lines += ["", "Runs that did not give a result:", ""]
        for result in failed:
            lines.append(f"- {result.bench.name}, {result.crossing.name}, wirefactor {result.wirefactor:g}: "
                         f"{result.state}, {result.reason}")
    return "\n".join(line.rstrip() for line in lines) + "\n"


def select(names, table, kind):
    if not names:
        return table
    known = {item.name: item for item in table}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SystemExit(f"crossed: no {kind} named {', '.join(unknown)}")
    return tuple(known[name] for name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agrrx.crossed")
    parser.add_argument("--bench", action="append", help="a bench of the table, repeatable (default all)")
    parser.add_argument("--crossing", action="append", help="a crossing of the table, repeatable (default all)")
    parser.add_argument("--wirefactor", action="append", type=float, choices=WIREFACTORS,
                        help="1 or 2, repeatable (default both)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice processes at a time")
    parser.add_argument("--report-only", action="store_true", help="write the report from the build folders")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--folder", default=FOLDER, help="scratch configurations, outputs and records")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    folder = ROOT / arguments.folder
    try:
        _, rows = load_config(ROOT / arguments.config)
        processes = {corner["name"]: corner["process"] for corner in read_config(ROOT / arguments.config)[0]}
    except ReportError as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 1

    if not arguments.report_only:
        benches = select(arguments.bench, BENCHES, "bench")
        crossings = select(arguments.crossing, CROSSINGS, "crossing")
        factors = tuple(arguments.wirefactor or WIREFACTORS)
        jobs = [(bench, crossing, factor) for bench in benches for crossing in crossings for factor in factors]
        run_all(jobs, folder, arguments.config, arguments.jobs)

    results = [load_result(folder, bench, crossing, factor, processes)
               for bench in BENCHES for crossing in CROSSINGS for factor in WIREFACTORS]
    report = ROOT / arguments.report
    report.parent.mkdir(parents=True, exist_ok=True)
    # logs quote absolute paths; the report keeps them relative to the project
    report.write_text(render(results, rows, BENCHES, CROSSINGS).replace(f"{ROOT}/", ""))
    failed = [result for result in results if result.failed]
    for result in failed:
        print(f"crossed: {run_name(result.bench, result.crossing, result.wirefactor)} {result.state}: "
              f"{result.reason}", file=sys.stderr)
    print(f"crossed: wrote {arguments.report}; {len(failed)} runs without a result")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
