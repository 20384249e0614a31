from pathlib import Path

import numpy as np
import pytest

from agrrx import mismatchbench as bench
from agrrx.mismatchbench import Search

NETLIST = """* cells
.subckt termination padp padn outp outn vcm cal vdd vss
Nser padp cal outp vdd pmos_lvt l=20n nfin=8 nf=12
.ends termination
.subckt bias nbias vdd vss
Nref nbias nbias vss vss nmos_lvt l=20n nfin=4
.ends bias
.subckt ctle inp inn outp outn boost2 boost1 boost0 nbias vdd vss
Nin1 outn inp srcp vss nmos_lvt l=20n nfin=8 nf=60
.ends ctle
.subckt gain inp inn outp outn nbias vdd vss
Nin1 outn inp srcp vss nmos_lvt l=20n nfin=8 nf=28
.ends gain
.subckt slicer_ref dacref vdd vss
Ndio dacref dacref vss vss nmos_lvt l=20n nfin=512
.ends slicer_ref
.subckt slicer inp inn clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 dacref vdd vss
Ninp dip inp tail vss nmos_lvt l=20n nfin=1
Ninn din inn tail vss nmos_lvt l=20n nfin=1
.ends slicer
.subckt sr_latch s r q qb vdd vss
Nsp q s vdd vdd pmos_lvt l=20n nfin=2
.ends sr_latch
"""


def draws(text, name):
    block = text.split(f".subckt {name} ")[1].split(".ends")[0]
    return [float(part.split()[0]) for part in block.split("delvtrand=")[1:]]


# DRAWS

def test_every_slicer_draws_its_own_offsets():
    text, names = bench.drawn_cells(NETLIST, 1000, 0.031)
    assert names["slicer_eh"] == "slicer_eh_m1000" and names["gain"] == "gain_m1000"
    slicers = [draws(text, f"slicer_{slicer}_m1000") for slicer in bench.SLICERS]
    assert all(len(values) == 2 for values in slicers)
    assert len({tuple(values) for values in slicers}) == 4
    assert "sr_latch" not in names and ".subckt sr_latch" not in text
    again, _ = bench.drawn_cells(NETLIST, 1000, 0.031)
    other, _ = bench.drawn_cells(NETLIST, 1001, 0.031)
    assert again == text and other != text


def test_draws_scale_with_sigma_and_fins():
    one = [draws(bench.drawn_cells(NETLIST, seed, 0.031)[0], "slicer_eh_m%d" % seed)[0] for seed in range(1000, 3000)]
    wide = [draws(bench.drawn_cells(NETLIST, seed, 0.031)[0], "ctle_m%d" % seed)[0] for seed in range(1000, 3000)]
    assert np.std(one) == pytest.approx(0.031, rel=0.06)
    assert np.std(wide) == pytest.approx(0.031 / np.sqrt(480), rel=0.06)


def test_a_missing_block_fails():
    with pytest.raises(ValueError):
        bench.drawn_cells(NETLIST.replace("gain", "amp"), 1000, 0.031)


# SENSITIVITIES

def test_every_drawn_device_gets_a_probe_of_its_own_sigma():
    probes = bench.probe_list(NETLIST, 0.031)
    assert [(probe.cell, probe.device) for probe in probes] == [
        ("termination", "nser"), ("bias", "nref"), ("ctle", "nin1"), ("gain", "nin1"), ("slicer_ref", "ndio"),
        ("slicer", "ninp"), ("slicer", "ninn")]
    assert probes[0].fins == 96 and probes[5].fins == 1
    assert probes[0].shift == pytest.approx(bench.PROBE_SIGMAS * 0.031 / np.sqrt(96))
    assert probes[5].shift == pytest.approx(bench.PROBE_SIGMAS * 0.031)


def test_probe_copies_shift_one_device_only():
    probes = bench.probe_list(NETLIST, 0.031)
    text, name = bench.probe_cell(NETLIST, probes[6], 6)
    assert name == "slicer_p6" and text.startswith(".subckt slicer_p6 ")
    assert draws(text + "\n", "slicer_p6") == pytest.approx([probes[6].shift])
    assert "Ninp dip inp tail vss nmos_lvt l=20n nfin=1\n" in text
    nominal, names = bench.nominal_cells(NETLIST)
    assert "delvtrand" not in nominal
    assert names["slicer_el"] == "slicer_nom" and names["gain"] == "gain_nom" and "slicer" not in names


def probe_levels(probes, moves):
    """Printed levels: nominal front end at 5 mV and 0.5 V, dacref 0.3 V, each probe moved as given."""
    levels = {"vdpn": 0.005, "vcpn": 0.5, "vrpn": 0.3}
    for index, probe in enumerate(probes):
        move = moves.get(index, (0.0, 0.0, 0.0))
        if probe.cell == "slicer_ref":
            levels[f"vrp{index}"] = 0.3 + move[2]
        elif probe.cell in bench.FRONT_END:
            levels[f"vdp{index}"] = 0.005 + move[0]
            levels[f"vcp{index}"] = 0.5 + move[1]
    return levels


def test_probe_levels_deck_prints_what_is_parsed():
    probes = bench.probe_list(NETLIST, 0.031)
    corner = type("Corner", (), {"header": "header.spice", "netlist": "cells.spice"})()
    lines = bench.probe_levels_deck(corner, NETLIST, probes)
    printed = sorted(line.split()[1] for line in lines if line.startswith("print "))
    assert printed == sorted(bench.level_names(probes))
    assert "vrp4" in printed and "vdp3" in printed and not any(name.endswith(("p5", "p6")) for name in printed)
    assert any(line.startswith("Xgainp3 cpp3 cnp3 spp3 snp3 nbiasp3 vdd 0 gain_p3") for line in lines)
    assert any(line.startswith("Xctlep3 ") and line.endswith("ctle_nom") for line in lines)
    assert "Xrefp4 dacrefp4 vdd 0 slicer_ref_p4" in lines


def test_printed_values_need_every_name_once():
    text = "vdpn = 5.0e-03\nvcpn = 5.0e-01\nother = 3\n"
    assert bench.printed_values(text, ["vdpn", "vcpn"]) == {"vdpn": 0.005, "vcpn": 0.5}
    for bad in (text.replace("vcpn = 5.0e-01\n", ""), text + "vdpn = 5.0e-03\n", text.replace("5.0e-01", "x"),
                text.replace("5.0e-01", "nan")):
        with pytest.raises(ValueError):
            bench.printed_values(bad, ["vdpn", "vcpn"])


CASES = Path(__file__).resolve().parent / "cases"


def test_printed_values_read_an_ngspice_log():
    text = (CASES / "mismatch_probe_levels.txt").read_text()
    names = [line.split()[0] for line in text.splitlines() if line.startswith(("vdp", "vcp", "vrp"))]
    assert len(names) == 94
    levels = bench.printed_values(text, names)
    assert levels["vcpn"] == pytest.approx(0.5251445) and levels["vrpn"] == pytest.approx(0.3397548)
    assert abs(levels["vdpn"]) < 1e-9
    with pytest.raises(ValueError):
        bench.printed_values(text.replace("vrp48 = 3.378205e-01\n", ""), names)
    with pytest.raises(ValueError):
        bench.printed_values(text.replace("vrp48 = 3.378205e-01", "vrp48 = 3.37820.5e-01"), names)


def test_response_probes_pick_the_largest_move_in_either_order():
    probes = bench.probe_list(NETLIST, 0.031)
    probes = probes[:5] + [bench.Probe("bias", "nother", 4, 0.04), bench.Probe("slicer_ref", "nmirror", 4, 0.04)]
    first = probe_levels(probes, {1: (0.0, 0.030, 0.0), 5: (0.0, 0.010, 0.0), 4: (0.0, 0.0, 0.002),
                                  6: (0.0, 0.0, -0.004)})
    assert bench.response_probes(probes, first) == (6, 1)
    second = probe_levels(probes, {1: (0.0, 0.010, 0.0), 5: (0.0, 0.030, 0.0), 4: (0.0, 0.0, -0.004),
                                   6: (0.0, 0.0, 0.002)})
    assert bench.response_probes(probes, second) == (4, 5)
    # a common-mode move that comes with a differential one counts for less
    third = probe_levels(probes, {1: (0.025, 0.030, 0.0), 5: (0.0, 0.010, 0.0), 4: (0.0, 0.0, 0.002)})
    assert bench.response_probes(probes, third)[1] == 5


def test_sensitivities_and_sigma_from_known_moves():
    probes = bench.probe_list(NETLIST, 0.031)
    # ctle: -4 mV differential; gain: +2 mV common mode only; reference: dacref -3 mV
    levels = probe_levels(probes, {2: (-0.004, 0.0, 0.0), 3: (0.0, 0.002, 0.0), 4: (0.0, 0.0, -0.003)})
    nominal = {"eh": 0.001, "el": 0.002, "oh": -0.001, "ol": 0.0}
    found = {"nom": nominal,
             "ref": {slicer: value + 0.0006 for slicer, value in nominal.items()},
             "cm": {slicer: value - 0.0002 for slicer, value in nominal.items()},
             "s0": dict(nominal, el=0.002 + 0.093, oh=-0.001 - 0.093)}
    slots = {5: ("s0", "el"), 6: ("s0", "oh")}
    slopes, gains = bench.sensitivities(probes, levels, found, slots, (4, 3))
    assert gains["dacref"] == pytest.approx(-0.2)
    assert gains["common_mode"] == pytest.approx(-0.1)
    assert slopes[5] == pytest.approx(1.0) and slopes[6] == pytest.approx(-1.0)
    assert slopes[2] == pytest.approx(0.004 / probes[2].shift)
    assert slopes[3] == pytest.approx(-0.0002 / probes[3].shift)
    assert slopes[4] == pytest.approx(0.0006 / probes[4].shift)
    assert slopes[0] == 0.0 and slopes[1] == 0.0
    rows, sigma = bench.contributions(probes, slopes, 0.031)
    # the two 1-fin slicer devices at +-1 dominate; the ctle adds 0.004 / PROBE_SIGMAS
    expected = np.sqrt(2 * 0.031 ** 2 + (0.004 / 3) ** 2 + (0.0002 / 3) ** 2 + (0.0006 / 3) ** 2)
    assert sigma == pytest.approx(expected)
    assert [row[0].device for row in rows[:2]] == ["ninp", "ninn"]
    text = bench.sensitivity_text(rows, sigma, gains)
    assert text.splitlines()[2].startswith("slicer ninp 1 93.000 1.0000 31.0000 ")


def test_a_missing_probe_result_or_a_dead_response_probe_fails():
    probes = bench.probe_list(NETLIST, 0.031)
    levels = probe_levels(probes, {3: (0.0, 0.002, 0.0), 4: (0.0, 0.0, -0.003)})
    nominal = {slicer: 0.0 for slicer in bench.SLICERS}
    found = {"nom": nominal, "ref": nominal, "cm": nominal, "s0": nominal}
    with pytest.raises(KeyError):
        bench.sensitivities(probes, levels, found, {5: ("s0", "el")}, (4, 3))
    del found["cm"]
    with pytest.raises(KeyError):
        bench.sensitivities(probes, levels, found, {5: ("s0", "el"), 6: ("s0", "oh")}, (4, 3))
    levels = probe_levels(probes, {3: (0.0, 0.002, 0.0)})
    with pytest.raises(ValueError):
        bench.sensitivities(probes, levels, dict(found, cm=nominal), {5: ("s0", "el"), 6: ("s0", "oh")}, (4, 3))


def test_probe_groups_give_every_slicer_device_one_slot():
    probes = bench.probe_list(NETLIST, 0.031) + [bench.Probe("slicer", f"nx{index}", 1, 0.093) for index in range(3)]
    levels = probe_levels(probes, {3: (0.0, 0.002, 0.0), 4: (0.0, 0.0, -0.003)})
    cells, groups, slots = bench.probe_groups(NETLIST, probes[:7], levels)
    assert [key for key, _, _ in groups] == ["nom", "end", "ref", "cm", "s0"]
    assert slots == {5: ("s0", "eh"), 6: ("s0", "el")}
    assert cells["s0"][1]["slicer_eh"] == "slicer_p5" and cells["s0"][1]["slicer_oh"] == "slicer_nom"
    assert cells["ref"][1]["slicer_ref"] == "slicer_ref_p4" and cells["cm"][1]["gain"] == "gain_p3"
    ends = dict(groups[1][2])
    assert ends["eh"].trim == -bench.TRIM_FULL and ends["el"].trim == bench.TRIM_FULL
    assert all(search.step > 0 for _, _, searches in groups for search in searches.values())


def test_linear_offsets_follow_the_draws():
    probes = bench.probe_list(NETLIST, 0.031)
    slopes = {index: 0.0 for index in range(len(probes))}
    slopes[5], slopes[2] = 1.0, -0.5
    nominal = {"eh": 0.001, "el": 0.0, "oh": 0.0, "ol": 0.0}
    found = bench.linear_offsets(probes, slopes, 0.031, [(1000, "eh"), (1001, "ol")], nominal)
    ninp = 0.031 * bench.device_draw(1000, "slicer_eh", "ninp")
    ctle = -0.5 * 0.031 / np.sqrt(480) * bench.device_draw(1000, "ctle", "nin1")
    assert found[(1000, "eh")] == pytest.approx(0.001 + ninp + ctle)
    assert found[(1001, "ol")] == pytest.approx(0.031 * bench.device_draw(1001, "slicer_ol", "ninp")
                                                - 0.5 * 0.031 / np.sqrt(480) * bench.device_draw(1001, "ctle", "nin1"))
    with pytest.raises(KeyError):
        bench.linear_offsets(probes, {5: 1.0}, 0.031, [(1000, "eh")], nominal)


def test_nominal_figures_read_the_reach_and_fail_when_it_falls():
    found = {"nom": {"eh": 0.001, "el": 0.002, "oh": -0.003, "ol": 0.0},
             "end": {"eh": -0.099, "el": 0.112, "oh": -0.103, "ol": 0.110}}
    offset, low, high = bench.nominal_figures(found)
    assert offset == pytest.approx(0.003)
    assert low == pytest.approx(0.100) and high == pytest.approx(0.110)
    found["end"]["el"], found["end"]["ol"] = -0.110, -0.112
    with pytest.raises(ValueError):
        bench.nominal_figures(found)



def test_slicer_lines_carry_the_codes_and_the_seed_copies():
    _, names = bench.drawn_cells(NETLIST, 1000, 0.031)
    clocks = {slicer: f"clock_{slicer}" for slicer in bench.SLICERS}
    codes = {slicer: (0, 0) for slicer in bench.SLICERS}
    codes["oh"] = (-63, 127)
    codes["el"] = (5, 0)
    lines = bench.dfe_lines("1000z", names, clocks, codes)
    assert lines[0] == "Xref1000z dacref1000z vdd 0 slicer_ref_m1000"
    assert len(lines) == 9
    line = [entry for entry in lines if entry.startswith("Xsoh")][0].split()
    assert line[:6] == ["Xsoh1000z", "iohp1000z", "iohn1000z", "clock_oh", "oohp1000z", "oohn1000z"]
    assert line[-4:] == ["dacref1000z", "vdd", "0", "slicer_oh_m1000"]
    # trim6..trim0 then thr7..thr0: sign-magnitude, a 1 is vdd
    assert line[6:13] == ["vdd"] * 7
    assert line[13:21] == ["0"] + ["vdd"] * 7
    assert line[21] == "dacref1000z"
    line = [entry for entry in lines if entry.startswith("Xsel")][0].split()
    assert line[6:13] == ["0"] * 4 + ["vdd", "0", "vdd"]
    latch = [entry for entry in lines if entry.startswith("Xroh")][0].split()
    assert latch[1:4] == ["oohn1000z", "oohp1000z", "qoh1000z"]


def test_search_input_adds_centre_and_track_about_the_front_end():
    lines, clock = bench.search_lines("1000f", "el", Search(3, 0, 0.012, 0.008, 7))
    assert clock == "ck1000f"
    assert "Bielp1000f iel" in lines[2] and "sp1000f V=0.5*(0.012+v(trel1000f))" in lines[2]
    assert "sn1000f V=-0.5*(0.012+v(trel1000f))" in lines[3]
    held, clock = bench.search_lines("1000s", "oh", Search(3, 127, 0.2, 0.0, 1))
    assert clock == "ckb1000s" and not any(line.startswith("Btr") for line in held)


def test_levels_parse_and_check_their_order():
    text = "fe1000c = 1.0e-03\nfe1000s = 2.0e-01\nfe1000d = -1.9e-01\nnoise\n"
    assert bench.front_end_levels(text, [1000]) == {1000: (1e-3, 0.2, -0.19)}
    with pytest.raises(ValueError):
        bench.front_end_levels(text, [1000, 1001])
    with pytest.raises(ValueError):
        bench.front_end_levels(text.replace("fe1000s = 2.0e-01", "fe1000s = -2.0e-01"), [1000])
    with pytest.raises(ValueError):
        bench.front_end_levels(text + "fe1000c = 1.0e-03\n", [1000])


# SEARCHES

def record(search, slicer, tag, track_values, latch_values, vdd=0.7):
    """A wrdata table of one search: the track holds about each rising edge, the latch from the next falling edge."""
    t = np.arange(0, bench.edge(slicer) + (search.decisions + 1) * bench.PERIOD, 1e-12)

    def cycle(shift):
        index = np.floor((t - bench.edge(slicer) - shift) / bench.PERIOD).astype(int)
        return np.clip(index, 0, search.decisions - 1)

    return {"time": t, f"v(tr{slicer}{tag})": np.asarray(track_values)[cycle(-bench.PERIOD / 2)],
            f"v(q{slicer}{tag})": vdd * np.asarray(latch_values)[cycle(bench.PERIOD / 2)]}


def test_decisions_read_track_and_latch_each_cycle():
    search = Search(0, 0, 0.010, 0.008, 3)
    table = record(search, "oh", "1000f", [0.0, -0.008, -0.004], [1, 0, 1])
    inputs, ones = bench.decisions(table, "1000f", "oh", search, 0.7)
    assert inputs == pytest.approx([0.010, 0.002, 0.006])
    assert list(ones) == [True, False, True]


def test_a_latch_between_the_rails_fails():
    search = Search(0, 0, 0.0, 0.008, 2)
    table = record(search, "eh", "1000f", [0.0, 0.0], [1, 0.5])
    with pytest.raises(ValueError):
        bench.decisions(table, "1000f", "eh", search, 0.7)


def test_bracket_takes_the_tightest_pair_of_decisions():
    threshold, half = bench.bracket([0.0, -0.064, -0.032, -0.048, -0.040], [1, 0, 1, 0, 0])
    assert threshold == pytest.approx(-0.036)
    assert half == pytest.approx(0.004)
    # a threshold of the other sign
    threshold, _ = bench.bracket([0.0, 0.064, 0.032, 0.048], [0, 1, 0, 1])
    assert threshold == pytest.approx(0.040)


def test_bracket_fails_out_of_range_crossed_or_empty():
    with pytest.raises(bench.OutOfRange):
        bench.bracket([0.0, -0.064, -0.096], [1, 1, 1])
    with pytest.raises(bench.OutOfRange):
        bench.bracket([0.0, 0.064], [0, 0])
    with pytest.raises(ValueError):
        bench.bracket([0.0, 0.010], [1, 0])
    with pytest.raises(ValueError):
        bench.bracket([], [])


def test_bracket_takes_the_middle_of_a_small_crossing_in_either_order():
    # decision 0 at -128.686 mV above decision 1 at -128.864 mV, as seen at ff_0p735v_m40c
    for inputs, ones in (([-0.128686, -0.128864], [0, 1]), ([-0.128864, -0.128686], [1, 0])):
        threshold, half = bench.bracket(inputs, ones)
        assert threshold == pytest.approx(-0.128775)
        assert half == pytest.approx(0.000089)
    with pytest.raises(ValueError):
        bench.bracket([-0.1280, -0.1290], [0, 1])


# TABLES AND CALIBRATION

def test_table_interpolates_each_side_of_zero():
    table = bench.trim_table({-31: -0.062, 0: 0.004, 31: 0.066})
    assert bench.threshold_at(table, 0) == pytest.approx(0.004)
    assert bench.threshold_at(table, 31) == pytest.approx(0.066)
    assert bench.threshold_at(table, -10) == pytest.approx(0.004 - 10 * 0.066 / 31)
    assert bench.threshold_at(table, 10) == pytest.approx(0.004 + 10 * 0.062 / 31)
    with pytest.raises(ValueError):
        bench.threshold_at(table, 32)


def test_tables_text_lists_seed_slicer_and_points():
    table = bench.trim_table({-31: -0.062, 0: 0.004, 31: 0.066})
    text = bench.tables_text({1000: {slicer: table for slicer in bench.SLICERS}})
    lines = text.splitlines()
    assert len(lines) == 4
    assert lines[2] == "1000 2 3 -31 -62.0000 0 4.0000 31 66.0000"


CALIBRATION = """seed 1000 status 00000004 trim -6 10 -3 -20
seed 1001 status 00000127 trim 31 0 31 0
seed 1002 status 00003227 trim -6 31 -2 31
"""


def test_calibration_lines_decode_the_status_word():
    found = bench.parse_calibration(CALIBRATION, [1000, 1001, 1002])
    assert found[1000] == (4, 0, "eh", {"eh": -6, "el": 10, "oh": -3, "ol": -20})
    assert found[1001][:3] == (7, 1, "eh")
    assert found[1002][:3] == (7, 2, "ol")
    assert found[1002][3]["el"] == 31


@pytest.mark.parametrize("text", [
    CALIBRATION.replace("trim -6 10", "trim -6 ten"),
    CALIBRATION.replace("00000127", "00000107"),          # failed, no cause
    CALIBRATION.replace("00000004", "00000003"),          # still calibrating
    CALIBRATION.replace("trim -6 10 -3 -20", "trim -6 10 -3 -64"),
    CALIBRATION + "seed 1000 status 00000004 trim 0 0 0 0\n",
    CALIBRATION.splitlines()[0] + "\n",
])
def test_garbled_or_missing_calibration_fails(text):
    with pytest.raises(ValueError):
        bench.parse_calibration(text, [1000, 1001, 1002])


# FIGURES

FULL = bench.TRIM_FULL


def inputs(first_offset, second_offset, cause=0):
    keys = [(seed, slicer) for seed in (1000, 1001) for slicer in bench.SLICERS]
    before = {key: 0.010 for key in keys}
    before[(1000, "el")] = -0.020
    sides = {key: (0.060, 0.064) for key in keys}
    sides[(1001, "ol")] = (0.050, 0.070)
    final = {key: 0.001 for key in keys}
    final[(1000, "oh")] = first_offset
    final[(1001, "eh")] = second_offset
    reach = {(seed, slicer): True for seed in (1000, 1001) for slicer in bench.HIGH}
    calibration = {1000: (4, 0, "eh", {}), 1001: (7 if cause else 4, cause, "eh", {})}
    return before, sides, final, reach, calibration, 0.0125


def test_figures_from_known_offsets():
    result = bench.figures(*inputs(-0.004, 0.003))
    assert result["offset_mv"] == pytest.approx(4.0)
    assert result["seeds"] == 2
    sample = np.sqrt((7 * 0.010 ** 2 + 0.020 ** 2) / 8)
    assert result["offset_sample_sigma_mv"] == pytest.approx(1e3 * sample)
    assert result["offset_sigma_mv"] == pytest.approx(12.5)
    assert result["trim_reach_mv"] == pytest.approx(50.0)
    # the predicted sigma divides, not the sample sigma
    assert result["trim_range_sigma"] == pytest.approx(4.0)
    assert result["cal_failures"] == 0 and result["reach_failures"] == 0


def test_the_worst_offset_is_found_in_either_place():
    assert bench.figures(*inputs(-0.004, 0.007))["offset_mv"] == pytest.approx(7.0)
    assert bench.figures(*inputs(-0.007, 0.004))["offset_mv"] == pytest.approx(7.0)


@pytest.mark.parametrize("weak", [(1000, "eh"), (1001, "ol")])
def test_the_weaker_high_side_sets_the_reach_wherever_it_lies(weak):
    before, sides, final, reach, calibration, sigma = inputs(0.001, 0.001)
    sides[weak] = (0.090, 0.041)
    result = bench.figures(before, sides, final, reach, calibration, sigma)
    assert result["trim_reach_mv"] == pytest.approx(41.0)
    # and a weaker low side elsewhere takes over
    other = (1001, "el") if weak[0] == 1000 else (1000, "el")
    sides[other] = (0.038, 0.090)
    assert bench.figures(before, sides, final, reach, calibration, sigma)["trim_reach_mv"] == pytest.approx(38.0)


def test_reach_sides_read_both_ends_about_code_zero():
    assert bench.reach_sides({-FULL: -0.050, 0: 0.010, FULL: 0.050}) == pytest.approx((0.060, 0.040))
    assert bench.reach_sides({-FULL: -0.030, 0: 0.010, FULL: 0.080}) == pytest.approx((0.040, 0.070))
    with pytest.raises(KeyError):
        bench.reach_sides({0: 0.010, FULL: 0.080})


def test_a_reversed_trim_gives_a_negative_range():
    before, sides, final, reach, calibration, sigma = inputs(0.001, 0.001)
    sides[(1000, "eh")] = bench.reach_sides({-FULL: 0.070, 0: 0.010, FULL: -0.050})
    assert bench.figures(before, sides, final, reach, calibration, sigma)["trim_range_sigma"] < 0


def test_failures_are_counted():
    before, sides, final, reach, calibration, sigma = inputs(0.001, 0.001, cause=1)
    reach[(1001, "oh")] = False
    result = bench.figures(before, sides, final, reach, calibration, sigma)
    assert result["cal_failures"] == 1
    assert result["reach_failures"] == 1


def test_figures_need_every_slicer_and_a_sigma():
    before, sides, final, reach, calibration, sigma = inputs(0.001, 0.001)
    del final[(1001, "ol")]
    with pytest.raises(ValueError):
        bench.figures(before, sides, final, reach, calibration, sigma)
    before, sides, final, reach, calibration, sigma = inputs(0.001, 0.001)
    del reach[(1001, "oh")]
    with pytest.raises(ValueError):
        bench.figures(before, sides, final, reach, calibration, sigma)
    before, sides, final, reach, calibration, sigma = inputs(0.001, 0.001)
    del sides[(1000, "eh")]
    with pytest.raises(ValueError):
        bench.figures(before, sides, final, reach, calibration, sigma)
    for bad in (0.0, float("nan"), -0.01):
        with pytest.raises(ValueError):
            bench.figures(*inputs(0.001, 0.001)[:5], bad)


# REACH REFINEMENT

def test_coarse_and_fine_sides_from_the_tables():
    points = {(1000, "eh"): {-FULL: -0.080, 0: 0.010, FULL: 0.090}}
    halves = {(1000, "eh"): {-FULL: 0.002, 0: 0.001, FULL: 0.0005}}
    coarse = bench.coarse_sides(points, halves)
    assert coarse[(1000, "eh", -1)] == pytest.approx((0.090, 0.003))
    assert coarse[(1000, "eh", 1)] == pytest.approx((0.080, 0.0015))
    fine = bench.fine_sides({(1000, "eh"): {0: 0.011, FULL: 0.090, 7: 0.02}, (1000, "el"): {-FULL: -0.07}})
    assert fine == {(1000, "eh", 1): pytest.approx(0.079)}


def test_only_sides_that_can_be_the_least_are_searched_again():
    coarse = {(1000, "eh", -1): (0.090, 0.002), (1000, "eh", 1): (0.072, 0.002),
              (1001, "oh", -1): (0.076, 0.001), (1001, "oh", 1): (0.080, 0.001)}
    # least upper bound 0.072 + 0.002 + 0.0025; lower bounds below it: 0.0675 and 0.0725
    assert bench.unsettled(coarse, {}, 0.00125) == [(1000, "eh", 1), (1001, "oh", -1)]
    # the same with the order of the sides reversed
    assert bench.unsettled(dict(reversed(list(coarse.items()))), {}, 0.00125) == [(1000, "eh", 1), (1001, "oh", -1)]
    # a fine result settles the rest
    assert bench.unsettled(coarse, {(1000, "eh", 1): 0.071, (1001, "oh", -1): 0.077}, 0.00125) == []
    # a fine result above a coarse lower bound still leaves that side open
    assert bench.unsettled(coarse, {(1000, "eh", 1): 0.078, (1001, "oh", -1): 0.078}, 0.00125) == [(1001, "oh", 1)]
    with pytest.raises(ValueError):
        bench.unsettled({}, {}, 0.00125)


def test_the_lowest_open_side_comes_first():
    coarse = {(1000, "eh", -1): (0.074, 0.001), (1000, "el", 1): (0.073, 0.003), (1001, "eh", -1): (0.075, 0.001)}
    assert bench.unsettled(coarse, {}, 0.0025) == [(1000, "el", 1), (1000, "eh", -1), (1001, "eh", -1)]
    coarse[(1000, "el", 1)] = (0.076, 0.001)
    assert bench.unsettled(coarse, {}, 0.0025) == [(1000, "eh", -1), (1001, "eh", -1), (1000, "el", 1)]


def test_a_fine_reach_outside_its_interval_is_reported():
    coarse = {(1000, "eh", 1): (0.072, 0.002)}
    assert bench.outside(coarse, {(1000, "eh", 1): 0.0764}, 0.00125) == []
    assert bench.outside(coarse, {(1000, "eh", 1): 0.0766}, 0.00125) == [(1000, "eh", 1)]
    assert bench.outside(coarse, {(1000, "eh", 1): 0.0674}, 0.00125) == [(1000, "eh", 1)]


# FRONT-END SPREAD

def test_meters_feed_the_ctle_and_the_gain_stage():
    _, names = bench.drawn_cells(NETLIST, 1000, 0.031)
    lines = bench.front_end_lines("1000c", names, "vdd", ("idle", "idle"), meters=True)
    assert "Vmctle1000c vdd vctle1000c 0" in lines and "Vmgain1000c vdd vgain1000c 0" in lines
    assert [line for line in lines if line.startswith("Xctle")][0].split()[-3:] == ["vctle1000c", "0", "ctle_m1000"]
    assert [line for line in lines if line.startswith("Xgain")][0].split()[-3:] == ["vgain1000c", "0", "gain_m1000"]
    plain = bench.front_end_lines("1000s", names, "0", ("a", "b"))
    assert not any(line.startswith("Vm") for line in plain)


BIAS = "cm1000 = 5.2e-01\ntail1000ctle = 1.2e-03\ntail1000gain = 4.8e-04\n" \
       "cm1001 = 5.4e-01\ntail1001ctle = 1.0e-03\ntail1001gain = 5.2e-04\n"


def test_bias_lines_parse_into_spread_figures():
    bias = bench.front_end_bias(BIAS, [1000, 1001])
    assert bias[1000] == (0.52, {"ctle": 1.2e-3, "gain": 4.8e-4})
    result = bench.bias_figures(bias)
    assert result["ctle_tail_sigma_pct"] == pytest.approx(100 * np.std([1.2, 1.0], ddof=1) / 1.1)
    assert result["gain_tail_sigma_pct"] == pytest.approx(100 * np.std([4.8, 5.2], ddof=1) / 5.0)
    assert result["tail_current_sigma_pct"] == pytest.approx(result["ctle_tail_sigma_pct"])
    assert result["slicer_cm_sigma_mv"] == pytest.approx(1e3 * np.std([0.52, 0.54], ddof=1))


def test_the_larger_tail_spread_is_reported_either_way():
    swapped = BIAS.replace("ctle", "stage").replace("gain", "ctle").replace("stage", "gain")
    result = bench.bias_figures(bench.front_end_bias(swapped, [1000, 1001]))
    assert result["tail_current_sigma_pct"] == pytest.approx(result["gain_tail_sigma_pct"])
    assert result["tail_current_sigma_pct"] > 10


@pytest.mark.parametrize("text", [
    BIAS.replace("tail1001gain = 5.2e-04\n", ""),
    BIAS + "cm1000 = 5.2e-01\n",
    BIAS.replace("tail1000ctle = 1.2e-03", "tail1000ctle = -1.2e-03"),
])
def test_missing_or_garbled_bias_lines_fail(text):
    with pytest.raises(ValueError):
        bench.front_end_bias(text, [1000, 1001])


def test_a_spread_needs_two_seeds():
    with pytest.raises(ValueError):
        bench.bias_figures(bench.front_end_bias(BIAS, [1000]))


# CODE COVERAGE

def test_visits_parse_per_seed_and_slicer():
    text = CALIBRATION.splitlines()[0] + "\n" + "".join(
        f"visit 1000 {index} -31 0 1 2 31\n" for index in range(4))
    visits = bench.parse_visits(text, [1000])
    assert visits[(1000, "oh")] == {-31, 0, 1, 2, 31}
    assert bench.parse_calibration(text, [1000])[1000][0] == 4


@pytest.mark.parametrize("text", [
    "visit 1000 0 -31 0 31\nvisit 1000 1 -31 0 31\nvisit 1000 2 -31 0 31\n",
    "".join(f"visit 1000 {index} -31 0 31\n" for index in range(4)) + "visit 1000 3 0\n",
    "".join(f"visit 1000 {index} -31 0 x\n" for index in range(4)),
    "".join(f"visit 1000 {index} -64 0 31\n" for index in range(4)),
])
def test_missing_or_garbled_visits_fail(text):
    with pytest.raises(ValueError):
        bench.parse_visits(text, [1000])


def test_a_falling_transfer_is_caught_in_either_place():
    assert bench.rises({-31: -0.060, 0: 0.0, 5: 0.009, 31: 0.060})
    assert bench.rises({0: 0.0, 5: -0.001, 31: 0.060})          # within the tolerance
    assert not bench.rises({0: 0.0, 5: -0.004, 31: 0.060})
    assert not bench.rises({-31: -0.060, 0: 0.0, 5: 0.009, 6: 0.004, 31: 0.060})
    assert not bench.rises({-31: 0.060, 0: 0.0, 31: -0.060})


def test_crossing_follows_the_walk_from_code_zero():
    assert bench.crossing({-FULL: -0.100, 0: -0.031, FULL: 0.031}) == (31, 32)
    assert bench.crossing({-FULL: -0.031, 0: 0.031, FULL: 0.100}) == (-32, -31)
    assert bench.crossing({-FULL: -0.100, 0: -0.090, FULL: -0.010}) == (62, 63)


def test_uncovered_settles_gaps_beyond_the_margin():
    points = {-31: -0.100, 0: -0.031, 10: -0.0045, 12: -0.0006, 13: 0.001, 31: 0.030}
    assert bench.uncovered(points, set(range(0, 14)) | {-31, 31}) == [11]
    points[11] = -0.0024
    assert bench.uncovered(points, set(range(0, 14)) | {-31, 31}) == []


def test_uncovered_aims_at_the_crossing_and_the_margin():
    points = {-31: -0.100, 0: -0.031, 15: 0.004, 31: 0.030}
    assert bench.uncovered(points, set(range(0, 16)) | {-31, 31}) == [13, 14]
    points = {-31: -0.100, 0: -0.031, 12: -0.0006, 13: 0.001, 31: 0.030}
    assert bench.uncovered(points, set(range(0, 14)) | {-31, 31}, margin=0.004) == [10]
    assert bench.uncovered(points, set(range(0, 14)) | {-31, 31}, margin=0.002) == [11]
    # the same on the negative side
    points = {-31: -0.030, -13: -0.001, -12: 0.0006, 0: 0.031, 31: 0.100}
    assert bench.uncovered(points, set(range(-13, 1)) | {-31, 31}, margin=0.004) == [-10]


def test_uncovered_measures_every_visited_code_of_a_falling_transfer():
    points = {-31: 0.060, 0: 0.0, 31: -0.060}
    assert bench.uncovered(points, {-31, -2, -1, 0, 3, 31}) == [-2, -1, 3]
    with pytest.raises(ValueError):
        bench.uncovered({0: 0.0, 31: 0.060}, {-1, 0})


def test_measure_fills_each_seed_with_held_slicers(monkeypatch):
    seen = []

    def fake(corner, cells, groups, name, step):
        seen.extend(groups)
        return {(seed, label, slicer): (0.001 * item.trim, 0.0005)
                for seed, label, searches in groups for slicer, item in searches.items() if item.step > 0}

    monkeypatch.setattr(bench, "thresholds", fake)
    requests = {(1000, "eh"): [3, 4], (1000, "ol"): [-2], (1001, "el"): [7]}
    found = bench.measure(None, {}, requests, lambda key, code: Search(code, 0, 0.0, 0.008, 4), "visited", 2e-12)
    assert found == {(1000, "eh", 3): (0.003, 0.0005), (1000, "eh", 4): (0.004, 0.0005),
                     (1000, "ol", -2): (-0.002, 0.0005), (1001, "el", 7): (0.007, 0.0005)}
    assert len(seen) == 3
    held = [item for _, _, searches in seen for item in searches.values() if item.step == 0]
    assert len(held) == 3 * 4 - 4
    assert bench.measure(None, {}, {}, None, "none", 2e-12) == {}


def test_a_plan_measures_the_crossing_and_every_code_near_the_cal_level():
    points = {-31: -0.100, 0: -0.031, 31: 0.0286}
    assert bench.planned(points, set()) == [14, 15, 16, 17]
    # a slicer above the cal level walks down
    assert bench.planned({-31: -0.050, 0: 0.020, 31: 0.099}, set()) == [-9, -8, -7]
    # once measured, nothing is left
    points.update({14: -0.0045, 15: -0.0021, 16: 0.0005, 17: 0.0031})
    assert bench.planned(points, set(range(0, 17)) | {-31, 31}) == []


def test_every_group_runs_in_a_deck_of_its_own(monkeypatch):
    runs = []

    def fake_deck(corner, cells, groups, step, output):
        assert len(groups) == 1 and list(cells) == [groups[0][0]]
        return [label for _, label, _ in groups], 1e-9

    def fake_simulate(corner, name, lines, output, tstop):
        runs.append(name)
        if "bad" in lines:
            raise bench.SimulationError(f"{name}: the operating point could not be simulated")
        return {"deck": name}

    monkeypatch.setattr(bench, "search_deck", fake_deck)
    monkeypatch.setattr(bench, "simulate", fake_simulate)
    groups = [(1000 + index, f"g{index}", {}) for index in range(5)]
    tables = bench.run_decks(None, {seed: None for seed, _, _ in groups}, groups, "cross", 2e-12)
    assert sorted(tables) == sorted((seed, label) for seed, label, _ in groups)
    assert tables[(1003, "g3")]["deck"] == "cross3" and sorted(runs) == [f"cross{index}" for index in range(5)]

    # a group that fails is not hidden
    with pytest.raises(bench.SimulationError):
        bench.run_decks(None, {1000: None, 1001: None}, [(1000, "bad", {}), (1001, "g1", {})], "one", 2e-12)


# WHOLE FLOW

STEP = 0.0015              # trim step of the stand-in slicers


def own_offset(seed, slicer):
    return 0.002 * ((seed + bench.SLICERS.index(slicer)) % 9 - 4)


def test_the_bench_runs_end_to_end_on_stand_in_simulations(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    corner = type("Corner", (), {"folder": tmp_path, "netlist": netlist, "header": tmp_path / "header.spice",
                                 "vdd": 0.7})()
    monkeypatch.setattr(bench.Corner, "from_environ", classmethod(lambda cls, name: corner))
    monkeypatch.setattr(bench, "environ_number", lambda name: 31.0)
    probes = bench.probe_list(NETLIST, 0.031)

    def simulate(corner, name, lines, output, tstop=None):
        if name == "levels":
            return "".join(f"fe{seed}c = 1e-3\nfe{seed}s = 0.2\nfe{seed}d = -0.2\ncm{seed} = 0.52\n"
                           f"tail{seed}ctle = {1.2e-3 + 1e-6 * (seed % 3)}\ntail{seed}gain = 5e-4\n"
                           for seed in bench.SEEDS)
        assert name == "probe_levels"
        values = {name: 0.3 if name.startswith("vr") else 0.5 if name.startswith("vc") else 0.0
                  for name in bench.level_names(probes)}
        values.update({"vdp2": -0.002, "vcp3": 0.51, "vrp4": 0.301})
        return "".join(f"{name} = {value}\n" for name, value in values.items())

    def thresholds(corner, cells, groups, name, step):
        found = {}
        for key, label, searches in groups:
            for slicer, search in searches.items():
                if search.step == 0:
                    continue
                if isinstance(key, int):
                    value = own_offset(key, slicer) + STEP * search.trim
                elif key == "end":
                    value = 0.095 * (1 if search.trim > 0 else -1)
                else:
                    value = 0.001 if key.startswith("s") else 0.0
                found[(key, label, slicer)] = (value, 0.0005)
        return found

    def calibrate(corner, binary, tables, name):
        chosen = {seed: {slicer: int(round(-own_offset(seed, slicer) / STEP)) for slicer in bench.SLICERS}
                  for seed in tables}
        calibration = {seed: (bench.LOCK_STATE, 0, "eh", chosen[seed]) for seed in tables}
        visits = {(seed, slicer): {0, chosen[seed][slicer]} for seed in tables for slicer in bench.SLICERS}
        return calibration, visits

    def reach_decisions(corner, cells, groups, name):
        return {(seed, label, slicer): np.array([label == "d"] * search.decisions)
                for seed, label, searches in groups for slicer, search in searches.items() if search.thr != 0}

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench, "thresholds", thresholds)
    monkeypatch.setattr(bench, "build_calibration", lambda corner: "binary")
    monkeypatch.setattr(bench, "calibrate", calibrate)
    monkeypatch.setattr(bench, "reach_decisions", reach_decisions)
    assert bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # two 1-fin slicer devices at 1 mV per 3 sigma, the ctle's 2 mV, the gain's common mode unanswered
    sigma = np.sqrt(2 * (0.001 / 3) ** 2 + (0.002 / 3) ** 2)
    assert float(printed["offset_sigma_mv"]) == pytest.approx(1e3 * sigma, rel=1e-3)
    assert float(printed["trim_reach_mv"]) == pytest.approx(1e3 * STEP * bench.TRIM_FULL, rel=1e-3)
    assert float(printed["trim_range_sigma"]) == pytest.approx(STEP * bench.TRIM_FULL / sigma, rel=1e-3)
    assert printed["cal_failures"] == "0" and printed["reach_failures"] == "0"
    assert float(printed["offset_mv"]) < 1.0
    assert (tmp_path / "slicers.txt").is_file() and (tmp_path / "sensitivities.txt").is_file()
