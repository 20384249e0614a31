import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from agrrx.logicbench import CASE_LINE, BenchError, count_line  # noqa: E402

HEADER = "This is a deliberate test bug"
EXPECTED = re.compile(r"^Expected: (?:case (\S+) fails|(reset_unknown) above 0)$")
COPIED = ("agrrx", "benches", "model", "rtl", "tests/cases")


def expectations(text):
    """The checks a mutant patch names, as case names or 'reset_unknown'."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise BenchError("the patch does not begin by saying it is a deliberate test bug")
    found = []
    for line in lines:
        if line.startswith("--- "):
            break
        if line.startswith("Expected:"):
            match = EXPECTED.match(line)
            if match is None:
                raise BenchError(f"garbled expectation '{line}'")
            found.append(match.group(1) or match.group(2))
    if not found:
        raise BenchError("the patch names no check that must fail")
    return found


def verdicts(expected, output):
    """For each expected check, whether the bench's output shows it failing."""
    results = {}
    cases = {}
    for line in output.splitlines():
        match = CASE_LINE.match(line)
        if match is not None:
            cases[match.group(1)] = match.group(2) != "pass"
    for check in expected:
        if check == "reset_unknown":
            results[check] = count_line(output, "reset_unknown") > 0
        elif check not in cases:
            raise BenchError(f"the bench printed no line for case {check}")
        else:
            results[check] = cases[check]
    return results


def run_bench(folder):
    """The logic bench in a copy of the project; its whole output."""
    signoff_dir = folder / "run"
    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    result = subprocess.run([sys.executable, "-m", "agrrx.logicbench"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"the logic bench exited {result.returncode} in {folder}:\n{output[-2000:]}")
    return output


def copy_project(folder):
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))


def try_mutant(patch, work):
    folder = work / patch.stem
    expected = expectations(patch.read_text())
    copy_project(folder)
    # Inside a repository git apply silently skips paths outside the working
    # directory, so the search for one stops at the copy's parent.
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(folder.resolve().parent))
    applied = subprocess.run(["git", "apply", "--verbose", str(patch.resolve())], cwd=folder, env=environment,
                             capture_output=True, text=True)
    if applied.returncode != 0 or "Skipped" in applied.stderr or "Applied patch" not in applied.stderr:
        raise BenchError(f"{patch.name} does not apply: {applied.stderr.strip()}")
    return verdicts(expected, run_bench(folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench on copies of the project with each mutant applied")
    parser.add_argument("patches", nargs="*", type=Path, help="mutant patches; all of tests/mutants by default")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "mutants")
    arguments = parser.parse_args(argv)
    patches = arguments.patches or sorted((ROOT / "tests" / "mutants").glob("*.patch"))
    if not patches:
        raise BenchError("no mutant patches")

    def attempt(patch):
        try:
            return patch, try_mutant(patch, arguments.work), None
        except BenchError as error:
            return patch, None, error

    missed = 0
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for patch, results, error in pool.map(attempt, patches):
            if error is not None:
                missed += 1
                print(f"{patch.name}: ERROR {error}")
                continue
            for check, failed in results.items():
                missed += not failed
                print(f"{patch.name}: {check} {'fails' if failed else 'PASSES, mutant not caught'}")
    print(f"mutants_missed = {missed}")
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"mutants: {error}", file=sys.stderr)
        sys.exit(1)
