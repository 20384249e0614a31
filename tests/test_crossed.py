import json
from pathlib import Path

import pytest

from agrrx import crossed
from agrrx.crossed import Crossing, OutputError
from agrrx.wires2x import Row

CASES = Path(__file__).parent / "cases"
CLOCK = next(bench for bench in crossed.BENCHES if bench.name == "clock")
DFE = next(bench for bench in crossed.BENCHES if bench.name == "dfe")
SS_COLD = Crossing("ss_0p665v_m40c_fast_passives", "ss_0p665v_125c", 0.665, -40, 0.85, 0.9)
SS_HOT = Crossing("ss_0p665v_125c_fast_passives", "ss_0p665v_125c", 0.665, 125, 0.85, 0.9)


def header(process="SS", temp=-40, vdd=0.665, rfactor=0.85, cfactor=0.9, wirefactor=1.0):
    return "\n".join([
        f"* run at {process.lower()}, {vdd} V, {temp} C",
        f".include $PDK_ROOT/asap7/models/ngspice/7nm_{process}.pm",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param rfactor={rfactor}",
        f".param cfactor={cfactor}",
        f".param wirefactor={wirefactor}",
        ".param sigma_vt_mv=31",
        ".include cells.spice",
    ])


def case(name):
    return (CASES / name).read_text()


def test_met_rows():
    output = crossed.parse_output(case("crossed_clock_met.txt"), "clock")
    assert output.ended and not output.failure
    assert output.figures["insertion_ps"] == "45.7"
    rows = {row.name: row for row in output.rows}
    duty = rows["slicer_clock_duty"]
    assert (duty.status, duty.value, duty.unit, duty.count) == ("met", 49.9411, "%", 2)
    assert (duty.low, duty.high) == (49.941, 49.946)
    assert duty.limit == "at least 48, at most 52"
    assert rows["clock_power"].status == "measured" and rows["clock_power"].value == 170.443
    result = crossed.judge(CLOCK, SS_COLD, 1.0, {"exit": 0, "cpu_seconds": 322.3}, case("crossed_clock_met.txt"),
                           header(), "ss")
    assert (result.state, result.reason) == ("ran", "")
    assert not result.failed


def test_missed_rows():
    result = crossed.judge(DFE, SS_HOT, 2.0, {"exit": 1}, case("crossed_dfe_missed.txt"),
                           header(temp=125, wirefactor=2.0), "ss")
    assert result.state == "ran" and not result.failed
    missed = [row.name for row in result.output.rows if row.status == "missed"]
    assert missed == ["dfe_errors", "dfe_hold_even", "dfe_hold_odd"]
    assert result.output.rows[1].value == 0.33881
    rows = {"dfe_errors": Row("dfe_errors", None, 0, "bits", False, None, ())}
    text = crossed.render([result], rows, (DFE,), (SS_HOT,))
    assert "dfe_errors missed: 4 bits (at most 0)" in text
    assert "Rows missed:" in text


def test_missed_rows_need_a_failing_exit():
    result = crossed.judge(DFE, SS_HOT, 2.0, {"exit": 0}, case("crossed_dfe_missed.txt"),
                           header(temp=125, wirefactor=2.0), "ss")
    assert result.state == "crashed" and result.failed


def test_crashed_run():
    result = crossed.judge(DFE, SS_HOT, 1.0, {"exit": 1}, case("crossed_dfe_crashed.txt"), None, "ss")
    assert result.state == "crashed" and result.failed
    assert "exit code 1" in result.reason
    text = crossed.render([result], {}, (DFE,), (SS_HOT,))
    assert "crashed: ngspice: exit code 1" in text


def test_timed_out_run():
    result = crossed.judge(DFE, SS_HOT, 1.0, {"exit": 1}, case("crossed_dfe_timed_out.txt"), None, "ss")
    assert result.state == "timed out" and result.failed


def test_refused_run():
    text = "SIGNOFF ERROR: the deck of bench clock never uses {cfactor}, which this row or its corners set\n"
    result = crossed.judge(CLOCK, SS_COLD, 1.0, {"exit": 2}, text, None, "ss")
    assert result.state == "crashed" and "never uses {cfactor}" in result.reason


def test_cut_short_output_is_a_crash():
    text = "\n".join(case("crossed_clock_met.txt").splitlines()[:3])
    result = crossed.judge(CLOCK, SS_COLD, 1.0, {"exit": 0}, text, header(), "ss")
    assert result.state == "crashed"


def test_garbled_lines_fail():
    with pytest.raises(OutputError, match="not understood"):
        crossed.parse_output(case("crossed_dfe_garbled.txt"), "dfe")
    with pytest.raises(OutputError, match="not understood"):
        crossed.parse_output(case("crossed_clock_met.txt") + "\nTraceback (most recent call last):\n", "clock")
    result = crossed.judge(DFE, SS_HOT, 2.0, {"exit": 1}, case("crossed_dfe_garbled.txt"), header(temp=125), "ss")
    assert result.state == "unreadable" and result.failed


def test_other_settings_are_caught():
    text = case("crossed_clock_met.txt")
    for wrong in (header(process="FF"), header(temp=125), header(rfactor=1.15), header(wirefactor=2.0)):
        result = crossed.judge(CLOCK, SS_COLD, 1.0, {"exit": 0}, text, wrong, "ss")
        assert result.state == "wrong settings", wrong
    hot = crossed.judge(CLOCK, SS_HOT, 1.0, {"exit": 0}, text, header(), "ss")
    assert hot.state == "wrong settings" and "temp" in hot.reason
    assert crossed.settings_differ("ss_0p665v_125c vdd=0.665", SS_COLD, 1.0)


def test_settings_repeated_after_the_deck_are_ignored():
    deck = header() + "\n.csparam vsupply = {vdd}\nV1 a 0 {vdd}\n.param vdd=0.7\n.temp 25\n"
    result = crossed.judge(CLOCK, SS_COLD, 1.0, {"exit": 0}, case("crossed_clock_met.txt"), deck, "ss")
    assert result.state == "ran"


def test_command_overrides_every_setting():
    words = crossed.command("build/crossed/x.toml", DFE, SS_HOT, 2.0)
    assert words[:6] == ["signoff", "sim", "build/crossed/x.toml", "dfe", "--corner", "ss_0p665v_125c"]
    assert words[6:] == ["--at", "vdd=0.665", "--at", "temp=125", "--at", "rfactor=0.85", "--at", "cfactor=0.9",
                         "--at", "wirefactor=2"]


def test_report_only_fails_on_a_crashed_run(tmp_path):
    name = crossed.run_name(DFE, crossed.CROSSINGS[0], 1.0)
    (tmp_path / f"{name}.json").write_text(json.dumps({"exit": 1, "cpu_seconds": 3.0, "commit": "abc"}))
    (tmp_path / f"{name}.out").write_text(case("crossed_dfe_crashed.txt"))
    report = tmp_path / "crossed.rst"
    code = crossed.main(["--report-only", "--folder", str(tmp_path), "--report", str(report)])
    assert code == 1
    text = report.read_text()
    assert "Generated by `make crossed`" in text and "crashed" in text and "not run" in text


def test_tables_name_every_bench_and_crossing():
    assert {bench.name for bench in crossed.BENCHES} == {
        "clock", "dfe", "slicer", "frontend", "cal_residual", "demux", "model"}
    assert len(crossed.CROSSINGS) == 7
    corners, _ = crossed.read_config(crossed.ROOT / crossed.CONFIG)
    processes = {corner["name"]: corner["process"] for corner in corners}
    for crossing in crossed.CROSSINGS:
        assert crossing.name.startswith(processes[crossing.base] + "_")


def test_runner_records_every_run(tmp_path, monkeypatch):
    printed = CASES / "crossed_clock_met.txt"
    monkeypatch.setattr(crossed, "command", lambda config, bench, crossing, wirefactor: [
        "python3", "-c", f"import sys; sys.stdout.write(open({str(printed)!r}).read())"])
    jobs = [(CLOCK, crossing, 1.0) for crossing in crossed.CROSSINGS[:3]]
    crossed.run_all(jobs, tmp_path, crossed.CONFIG, 1)
    for _, crossing, factor in jobs:
        name = crossed.run_name(CLOCK, crossing, factor)
        record = json.loads((tmp_path / f"{name}.json").read_text())
        assert record["exit"] == 0 and record["cpu_seconds"] >= 0
        assert (tmp_path / f"{name}.out").read_text() == printed.read_text()
        assert (tmp_path / f"{name}.toml").read_text().startswith('include = "signoff/agrrx.toml"')


def test_runner_records_a_run_that_cannot_start(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "command", lambda *arguments: [str(tmp_path / "no_such_program")])
    crossed.run_all([(DFE, SS_HOT, 1.0)], tmp_path, crossed.CONFIG, 2)
    result = crossed.load_result(tmp_path, DFE, SS_HOT, 1.0, {"ss_0p665v_125c": "ss"})
    assert result.state == "crashed" and "could not start" in result.reason


def test_a_long_figure_list_ends_with_a_count():
    figures = crossed.parse_figures("gain_low=0.91..0.92, peak_db_b6=6.2899 and 10 more")
    assert figures == {"gain_low": "0.91..0.92", "peak_db_b6": "6.2899"}
    assert crossed.parse_figures("ngspice: exit code 1; see run.log") is None
    assert crossed.parse_figures("peak_db_b6=6.2899 and ten more") is None
