from pathlib import Path

import pytest

from agrrx import results
from agrrx.wires2x import ReportError, load_config, read_values

CASES = Path(__file__).parent / "cases"


def rendered(values_name="wires2x_values.csv"):
    corners, rows = load_config(CASES / "wires2x_config.toml")
    values = read_values(CASES / values_name, corners)
    return results.table(corners, rows, values).splitlines()


def line(lines, label):
    found = [text for text in lines if text.startswith(f"| {label} |")]
    assert len(found) == 1, label
    return [part.strip() for part in found[0].strip("|").split("|")]


def test_worst_value_in_both_orders():
    lines = rendered()
    assert lines[0] == "| Row | Limit | tt_0p700v_25c | ss_0p665v_125c |"
    # 49.0 comes first at tt and last at ss; 51.5 lies nearer its limit than 49.0
    assert line(lines, "duty") == ["duty", "at least 48, at most 52 %", "51.5", "51.5"]


def test_missed_and_doubled_rows():
    lines = rendered()
    assert line(lines, "eye_height_doubled (wirefactor 2)") == [
        "eye_height_doubled (wirefactor 2)", "at least 50 mV (stretch)", "40 (missed)", "80"]
    assert line(lines, "eye_height") == ["eye_height", "at least 50 mV", "", "120"]
    assert lines.index(line_text(lines, "eye_height")) < lines.index(line_text(lines, "eye_height_doubled (wirefactor 2)"))


def line_text(lines, label):
    return next(text for text in lines if text.startswith(f"| {label} |"))


def test_garbled_values_fail():
    corners, _ = load_config(CASES / "wires2x_config.toml")
    with pytest.raises(ReportError):
        read_values(CASES / "wires2x_garbled.csv", corners)
    with pytest.raises(ReportError):
        read_values(CASES / "no_such_values.csv", corners)
