import importlib.util

import pytest

from agrrx import logicbench
from agrrx.logicbench import BenchError, parse_logic, parse_margin_table, parse_reset

GOOD = """model: boost 7, phase 1998.047 ps, largest class level 172.2 mV
case normal: pass
case no_lock: FAIL (state 7, DONE 0, FAIL 1, cause 4, slicer 0)
case apb_errors: pass
failures = 1
cases = 3
- tb_logic.sv:670: Verilog $finish
"""


def test_known_good_output():
    failures, cases, lines = parse_logic(GOOD)
    assert (failures, cases) == (1, 3)
    assert lines[1].startswith("case no_lock: FAIL")


def test_missing_failures_line():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        parse_logic(GOOD.replace("failures = 1\n", ""))


def test_garbled_number():
    with pytest.raises(BenchError, match="garbled"):
        parse_logic(GOOD.replace("cases = 3", "cases = 3x"))
    with pytest.raises(BenchError, match="garbled"):
        parse_logic(GOOD.replace("failures = 1", "failures = -1"))


def test_case_count_disagrees_with_case_lines():
    with pytest.raises(BenchError, match="printed 3 case lines"):
        parse_logic(GOOD.replace("cases = 3", "cases = 4"))
    with pytest.raises(BenchError, match="printed 2 case lines"):
        parse_logic(GOOD.replace("case apb_errors: pass\n", ""))


def test_failures_disagree_with_case_lines():
    with pytest.raises(BenchError, match="1 case lines say FAIL"):
        parse_logic(GOOD.replace("failures = 1", "failures = 0"))


def test_garbled_case_line():
    with pytest.raises(BenchError, match="garbled case line"):
        parse_logic(GOOD.replace("case normal: pass", "case normal: passed"))


def test_repeated_count_line():
    with pytest.raises(BenchError, match="2 'cases' lines"):
        parse_logic(GOOD + "cases = 3\n")


def test_reset_count():
    assert parse_reset("VCD info\nreset_unknown = 5\n") == 5
    with pytest.raises(BenchError, match="no 'reset_unknown = N' line"):
        parse_reset("tb_reset.sv:80: $finish called\n")
    with pytest.raises(BenchError, match="garbled"):
        parse_reset("reset_unknown = X\n")


def test_needs_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        logicbench.main()


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench.shutil, "which", lambda name: None)
    with pytest.raises(BenchError, match="not installed"):
        logicbench.run(["verilator", "--version"], tmp_path, "version.log")


def test_missing_harness_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "HARNESS", (logicbench.ROOT / "benches" / "common" / "nothing.sv",))
    with pytest.raises(BenchError, match="nothing.sv is missing"):
        logicbench.main()


# MUTANT RUNNER
def load_mutant_runner():
    spec = importlib.util.spec_from_file_location("mutant_run", logicbench.ROOT / "tests" / "mutants" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


MUTANT = """This is a deliberate test bug, applied to a copy by tests/mutants/run.py: a known bug.
Expected: case margin_scan fails
Expected: reset_unknown above 0

--- a/rtl/rx_logic.sv
+++ b/rtl/rx_logic.sv
Expected: case normal fails
"""


def test_mutant_expectations():
    runner = load_mutant_runner()
    assert runner.expectations(MUTANT) == ["margin_scan", "reset_unknown"]


def test_mutant_without_header_or_expectation_fails():
    runner = load_mutant_runner()
    with pytest.raises(BenchError, match="deliberate test bug"):
        runner.expectations(MUTANT.replace("This is a deliberate test bug", "A bug"))
    with pytest.raises(BenchError, match="names no check"):
        runner.expectations(MUTANT.replace("Expected: case margin_scan fails\nExpected: reset_unknown above 0\n", ""))
    with pytest.raises(BenchError, match="garbled expectation"):
        runner.expectations(MUTANT.replace("case margin_scan fails", "case margin_scan passes"))


def test_mutant_verdicts():
    runner = load_mutant_runner()
    output = GOOD + "reset_unknown = 0\n"
    assert runner.verdicts(["no_lock", "normal"], output) == {"no_lock": True, "normal": False}
    assert runner.verdicts(["reset_unknown"], output) == {"reset_unknown": False}
    assert runner.verdicts(["reset_unknown"], GOOD + "reset_unknown = 3\n") == {"reset_unknown": True}


def test_mutant_verdict_needs_its_check():
    runner = load_mutant_runner()
    with pytest.raises(BenchError, match="no line for case margin_scan"):
        runner.verdicts(["margin_scan"], GOOD)
    with pytest.raises(BenchError, match="no 'reset_unknown = N' line"):
        runner.verdicts(["reset_unknown"], GOOD)


def test_mutant_that_does_not_apply_fails(tmp_path):
    runner = load_mutant_runner()
    patch = tmp_path / "stale.patch"
    patch.write_text(MUTANT.split("--- ")[0] + """--- a/rtl/rx_logic.sv
+++ b/rtl/rx_logic.sv
@@ -1,1 +1,1 @@
-// a line that is not in the file
+// another
""")
    with pytest.raises(BenchError, match="does not apply"):
        runner.try_mutant(patch, tmp_path / "work")


MARGIN = ("case prbs31: pass\nmargin_table: thr_eh 1, step 8, words 64, errors "
          + " ".join(["1040", "65535"] + ["0"] * 30 + ["12"]) + "\ncase margin_scan: pass\n")


def test_margin_table_known_answer():
    scan = parse_margin_table(MARGIN)
    assert (scan["thr_eh"], scan["step"], scan["words"]) == (1, 8, 64)
    assert scan["errors"][0] == 1040 and scan["errors"][1] == 65535 and scan["errors"][32] == 12
    assert len(scan["errors"]) == 33 and sum(scan["errors"][2:32]) == 0
    assert parse_margin_table(MARGIN.replace("thr_eh 1,", "thr_eh -3,"))["thr_eh"] == -3


def test_margin_table_missing_or_repeated():
    with pytest.raises(BenchError, match="0 margin_table lines"):
        parse_margin_table(GOOD)
    with pytest.raises(BenchError, match="2 margin_table lines"):
        parse_margin_table(MARGIN + MARGIN)


def test_margin_table_garbled():
    with pytest.raises(BenchError, match="32 points"):
        parse_margin_table(MARGIN.replace(" 12\n", "\n"))
    with pytest.raises(BenchError, match="garbled"):
        parse_margin_table(MARGIN.replace(" 1040 ", " 1e3 "))
    with pytest.raises(BenchError, match="garbled"):
        parse_margin_table(MARGIN.replace("words 64", "words"))
    with pytest.raises(BenchError, match="nonzero step"):
        parse_margin_table(MARGIN.replace("step 8", "step 0"))
    with pytest.raises(BenchError, match="16 bits"):
        parse_margin_table(MARGIN.replace(" 65535 ", " 65536 "))
