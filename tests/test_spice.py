import math

import numpy as np
import pytest

from agrrx import spice


def test_code_bits_sign_magnitude():
    assert spice.code_bits(5, 6) == [0, 0, 0, 1, 0, 1]
    assert spice.code_bits(-5, 6) == [1, 0, 0, 1, 0, 1]
    assert spice.code_bits(-127, 8) == [1] * 8
    with pytest.raises(ValueError):
        spice.code_bits(32, 6)
    assert spice.boost_bits(6) == [1, 1, 0]
    with pytest.raises(ValueError):
        spice.boost_bits(8)


def test_lane_codes_keep_the_slicer_order():
    trims = {"eh": 1, "el": -1, "oh": 0, "ol": 63}
    thresholds = {"eh": 2, "el": -2, "oh": 127, "ol": 0}
    pins = spice.lane_codes(trims, thresholds).split()
    assert len(pins) == 4 * 15
    assert pins[:15] == spice.slicer_codes(1, 2).split()
    assert pins[15:30] == spice.slicer_codes(-1, -2).split()
    assert pins[30:45] == ["0"] * 8 + ["vdd"] * 7
    assert pins[45:] == ["0"] + ["vdd"] * 6 + ["0"] * 8


def rc_corner(tmp_path):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "netlist.sp"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text("* no cells\n")
    return spice.Corner("tt", 0.7, header, netlist, tmp_path)


def rc_deck(stop):
    return ["* rc", "V1 a 0 PULSE(0 1 0.1n 10p 10p 1n 2n)", "R1 a b 1k", "C1 b 0 100f",
            ".tran 1p 2n 0 1p", ".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop}",
            "wrdata rc.txt v(b)", ".endc"]


def test_run_spice_reads_a_whole_record(tmp_path):
    (table,) = spice.run_spice(rc_corner(tmp_path), "rc", rc_deck("2n"), ["rc.txt"], tstop=2e-9)
    assert table["time"][-1] == pytest.approx(2e-9)
    assert table["v(b)"].max() == pytest.approx(1.0, abs=0.01)


def test_run_spice_fails_on_a_short_or_missing_record(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run_spice(rc_corner(tmp_path), "rc", rc_deck("1n"), ["rc.txt"], tstop=2e-9)
    with pytest.raises(spice.SimulationError):
        spice.run_spice(rc_corner(tmp_path), "rc", rc_deck("2n"), ["other.txt"], tstop=2e-9)
    broken = rc_deck("2n")
    broken[3] = "C1 b 0"
    with pytest.raises(spice.SimulationError):
        spice.run_spice(rc_corner(tmp_path), "rc", broken, ["rc.txt"], tstop=2e-9)


def b_source_value(line, time, vdd=0.7):
    """Value of a clock B source at a time, read from its expression."""
    expression = line.split(" V=", 1)[1].replace("{vdd}", repr(vdd))
    condition, rest = expression.split(" ? ", 1)
    before, after = rest.split(" : ", 1)
    names = {"time": time, "floor": math.floor, "max": max, "min": min}
    return eval(before if eval(condition, names) else after, names)


@pytest.mark.parametrize("inverted", [False, True])
def test_clock_without_breakpoints_follows_the_pulse(inverted):
    period, delay, edge = 125e-12, 20e-12, spice.CLOCK_EDGE
    lines = spice.clock_source("ckp", "ckp", period, delay, inverted=inverted, breakpoints=False)
    assert lines[0].startswith("Bckp ckps 0 V=") and lines[1] == "Rckp ckps ckp 50"
    expected = {
        0.0: 0.0,                                       # before the first edge
        delay + edge / 2: 0.35,                         # half way up
        delay + edge + 1e-12: 0.7,                      # high
        delay + period / 2 + edge / 4: 0.7 * 0.75,      # a quarter down
        delay + period / 2 + edge + 1e-12: 0.0,         # low
        delay + 3 * period + edge / 2: 0.35,            # a later period
    }
    for time, value in expected.items():
        if inverted:
            value = 0.7 - value
        assert b_source_value(lines[0], time) == pytest.approx(value, abs=1e-9)


def test_transmitter_without_breakpoints_keeps_the_corners():
    bits = np.array([0, 1, 1, 0, 1], dtype=np.int8)
    with_breakpoints = spice.transmitter(bits, 1e-9)
    without = spice.transmitter(bits, 1e-9, breakpoints=False)
    assert with_breakpoints[2:] == without[2:]
    for pulse, smooth in zip(with_breakpoints[:2], without[:2]):
        corners = pulse.split("PWL(")[1].rstrip(")").split()
        values = smooth.split("pwl(time, ")[1].rstrip(")").split(", ")
        assert smooth.startswith("Btx") and values == corners
    with pytest.raises(ValueError):
        spice.transmitter(np.array([0, 2]), 1e-9, breakpoints=False)


def test_log_failures_skip_warnings_only():
    stepped = "Note: Starting source stepping\nWarning: singular matrix:  check node q8\nNote: Source stepping completed\n"
    assert spice.log_failures(stepped) == []
    failed = "Error: singular matrix:  check node q8\ntran simulation(s) aborted\n"
    assert spice.log_failures(failed) == ["error", "aborted", "singular matrix"]
    assert spice.log_failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n") == ["timestep too small"]
    assert spice.log_failures("Warning: 'c1 b 0' is not a valid capacitor instance line, ignored!") == ["not a valid"]
    assert spice.log_failures("") == []
