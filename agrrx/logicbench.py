import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_tt.txt"
BENCH = ROOT / "benches" / "logic" / "tb_logic.sv"
HARNESS = (ROOT / "benches" / "common" / "rx_bench_pkg.sv", ROOT / "benches" / "common" / "rx_bench_harness.sv")
RESET_BENCH = ROOT / "benches" / "logic" / "tb_reset.sv"
CASE_LINE = re.compile(r"^case (\S+): (pass|FAIL \(.*\))$")


class BenchError(RuntimeError):
    pass


def count_line(text, name):
    """The number on the one line 'name = N' of a tool's output."""
    found = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if not found:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(found) > 1:
        raise BenchError(f"{len(found)} '{name}' lines in the output")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", found[0].strip())
    if match is None:
        raise BenchError(f"garbled count line '{found[0].strip()}'")
    return int(match.group(1))


def parse_logic(text):
    """failures and cases of the Verilator bench, checked against its own case lines."""
    lines = [line for line in text.splitlines() if line.startswith("case ")]
    failed = 0
    for line in lines:
        match = CASE_LINE.match(line)
        if match is None:
            raise BenchError(f"garbled case line '{line}'")
        failed += match.group(2) != "pass"
    failures = count_line(text, "failures")
    cases = count_line(text, "cases")
    if cases != len(lines):
        raise BenchError(f"cases = {cases}, but the bench printed {len(lines)} case lines")
    if failures != failed:
        raise BenchError(f"failures = {failures}, but {failed} case lines say FAIL")
    return failures, cases, lines


def parse_reset(text):
    return count_line(text, "reset_unknown")


MARGIN_LINE = re.compile(r"^margin_table: thr_eh (-?\d+), step (\d+), words (\d+), errors((?: \d+)+)$")
MARGIN_POINTS = 33
UNLOCKED = 0xFFFF


def parse_margin_table(text):
    """The margin scan printed by the margin_scan case: thr_eh, step, words and 33 error counts."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("margin_table")]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} margin_table lines in the output, not one")
    match = MARGIN_LINE.match(lines[0])
    if match is None:
        raise BenchError(f"garbled margin_table line '{lines[0]}'")
    errors = [int(word) for word in match.group(4).split()]
    if len(errors) != MARGIN_POINTS:
        raise BenchError(f"the margin table holds {len(errors)} points, not {MARGIN_POINTS}")
    step, words = int(match.group(2)), int(match.group(3))
    if step == 0 or words == 0:
        raise BenchError("a margin scan needs a nonzero step and word count")
    if any(count > UNLOCKED for count in errors):
        raise BenchError("a margin count exceeds 16 bits")
    return {"thr_eh": int(match.group(1)), "step": step, "words": words, "errors": errors}


def run(command, folder, log_name):
    tool = shutil.which(command[0])
    if tool is None:
        raise BenchError(f"{command[0]} is not installed")
    log = folder / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{' '.join(command[:2])} ... exited {result.returncode}; see {log}\n{tail}")
    return text


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("rtl/ holds no SystemVerilog")
    models = sorted((ROOT / "model").glob("*.sv"))
    return [str(path) for path in rtl], [str(path) for path in models]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("logicbench: SIGNOFF_DIR is not set; run it through signoff")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (PARAMS, BENCH, RESET_BENCH, *HARNESS):
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
    rtl, models = sources()
    harness = [str(path) for path in HARNESS]

    # Verilator bench on the model
    run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "--top-module", "tb_logic", *rtl, *models, *harness,
         str(BENCH), "--Mdir", str(folder / "tb_logic")], folder, "tb_logic_build.log")
    text = run([str(folder / "tb_logic" / "Vtb_logic"), f"+params={PARAMS}"], folder, "tb_logic.log")
    failures, cases, lines = parse_logic(text)

    # Icarus reset test
    run(["iverilog", "-g2012", "-o", str(folder / "tb_reset.vvp"), *rtl, str(RESET_BENCH)], folder,
        "tb_reset_build.log")
    reset_unknown = parse_reset(run(["vvp", str(folder / "tb_reset.vvp")], folder, "tb_reset.log"))

    for line in lines:
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown = {reset_unknown}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logicbench: {error}", file=sys.stderr)
        sys.exit(1)
