import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flowscript", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

SDC = (CASES / "flow_final_sdc.txt").read_text()
SLACK = (CASES / "flow_corner_slack.txt").read_text()
FINISH = json.loads((CASES / "flow_finish_metrics.json").read_text())
ROUTE = json.loads((CASES / "flow_route_metrics.json").read_text())


# WRITTEN SDC

def test_word_period_in_ns():
    assert flow.clock_period_ns(SDC, "clk_word") == pytest.approx(2.0)
    assert flow.clock_period_ns(SDC, "clk_demux") == pytest.approx(1.0)


def test_missing_or_garbled_clock():
    with pytest.raises(flow.FlowError, match="0 create_clock lines"):
        flow.clock_period_ns(SDC, "clk_ref")
    with pytest.raises(flow.FlowError, match="no period"):
        flow.clock_period_ns(SDC.replace("-period 2000.0000", "-period x2000"), "clk_word")
    doubled = SDC.replace("create_clock -name clk_demux", "create_clock -name clk_word")
    with pytest.raises(flow.FlowError, match="2 create_clock lines"):
        flow.clock_period_ns(doubled, "clk_word")


def test_derate_takes_the_smaller_side():
    assert flow.derate_pct(SDC) == pytest.approx(5.0)
    assert flow.derate_pct(SDC.replace("-late 1.0500", "-late 1.0300")) == pytest.approx(3.0)
    assert flow.derate_pct(SDC.replace("-early 0.9500", "-early 0.9800")) == pytest.approx(2.0)
    per_kind = SDC.replace("set_timing_derate -late 1.0500",
                           "set_timing_derate -cell_delay -late 1.0500\nset_timing_derate -net_delay -late 1.0400")
    assert flow.derate_pct(per_kind) == pytest.approx(4.0)


def test_missing_or_garbled_derate():
    with pytest.raises(flow.FlowError, match="no early or no late"):
        flow.derate_pct(SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(flow.FlowError, match="unparsed derate"):
        flow.derate_pct(SDC.replace("-early 0.9500", "-early 0,95"))


# CORNER SLACK REPORT

def test_corner_slacks_in_ns():
    slacks = flow.corner_slacks(SLACK)
    assert slacks["slow", "setup"] == pytest.approx(0.5123)
    assert slacks["slow", "hold"] == pytest.approx(0.04542)
    assert slacks["fast", "setup"] == pytest.approx(0.77977)
    assert slacks["fast", "hold"] == pytest.approx(0.02422)


def test_worst_group_in_either_order():
    # the worst group stands first in one section and last in another
    worst_last = SLACK.replace("asynchronous                          512.30", "asynchronous                          612.30")
    assert flow.corner_slacks(worst_last)["slow", "setup"] == pytest.approx(0.55054)
    worst_first = SLACK.replace("asynchronous                           40.76", "asynchronous                           -3.10")
    assert flow.corner_slacks(worst_first)["fast", "hold"] == pytest.approx(-0.0031)


def test_missing_corner_or_check():
    without_fast_hold = SLACK[:SLACK.index("Corner: fast hold")]
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.corner_slacks(without_fast_hold)
    empty_section = SLACK.replace("asynchronous                           90.85\n", "").replace(
        "clk_demux                              46.89\n", "").replace("clk_word                               45.42\n", "")
    with pytest.raises(flow.FlowError, match="no hold slack at the slow corner"):
        flow.corner_slacks(empty_section)
    with pytest.raises(flow.FlowError, match="reported twice"):
        flow.corner_slacks(SLACK + "Corner: slow setup\nclk_word 1.0\n")


def test_garbled_report():
    with pytest.raises(flow.FlowError, match="unparsed line 'No paths found.'"):
        flow.corner_slacks(SLACK.replace("clk_word                              850.97", "No paths found."))
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.corner_slacks(SLACK.replace("24.22", "24.22 (VIOLATED)"))
    with pytest.raises(flow.FlowError, match="ahead of the first corner"):
        flow.corner_slacks("clk_word 550.54\n" + SLACK)


# METRICS

def test_route_violations():
    assert flow.route_violations(ROUTE) == 3


def test_missing_or_garbled_metric():
    with pytest.raises(flow.FlowError, match="no detailedroute__route__drc_errors"):
        flow.route_violations({})
    with pytest.raises(flow.FlowError, match="not a number"):
        flow.route_violations({"detailedroute__route__drc_errors": "N/A"})
    with pytest.raises(flow.FlowError, match="is 2.5"):
        flow.route_violations({"detailedroute__route__drc_errors": 2.5})


def test_corners_agree_with_the_flow_worst():
    flow.check_worst(flow.corner_slacks(SLACK), FINISH)
    swapped = dict(FINISH, **{"finish__timing__hold__ws": 45.42})
    with pytest.raises(flow.FlowError, match="worst hold slack"):
        flow.check_worst(flow.corner_slacks(SLACK), swapped)
    with pytest.raises(flow.FlowError, match="no finish__timing__setup__ws"):
        flow.check_worst(flow.corner_slacks(SLACK), {"finish__timing__hold__ws": 24.22})


# FLOW RUN

def stand_in_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    work = tmp_path / "work"
    work.mkdir()
    return work


def test_flow_error_fails(tmp_path, monkeypatch):
    work = stand_in_flow(tmp_path, monkeypatch, "@echo routing failed; exit 3")
    with pytest.raises(flow.FlowError, match="(?s)exited 2.*routing failed"):
        flow.run_flow(work, 1)


def test_flow_time_out_fails(tmp_path, monkeypatch):
    work = stand_in_flow(tmp_path, monkeypatch, "sleep 30")
    monkeypatch.setattr(flow, "TIMEOUT_MINUTES", 0.02)
    with pytest.raises(flow.FlowError, match="ran past"):
        flow.run_flow(work, 1)


def test_missing_flow_or_report_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path, 1)
    with pytest.raises(flow.FlowError, match="6_final.sdc is missing"):
        flow.figures(tmp_path)
