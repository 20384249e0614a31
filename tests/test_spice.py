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
    trims = {"eh": 1, "el": -1, "oh": 0, "ol": 31}
    thresholds = {"eh": 2, "el": -2, "oh": 127, "ol": 0}
    pins = spice.lane_codes(trims, thresholds).split()
    assert len(pins) == 4 * 14
    assert pins[:14] == spice.slicer_codes(1, 2).split()
    assert pins[14:28] == spice.slicer_codes(-1, -2).split()
    assert pins[28:42] == ["0"] * 7 + ["vdd"] * 7
    assert pins[42:] == ["0"] + ["vdd"] * 5 + ["0"] * 8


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
