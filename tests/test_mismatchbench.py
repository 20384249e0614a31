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
.subckt slicer inp inn clk outp outn trim5 trim4 trim3 trim2 trim1 trim0 thr7 thr6 thr5 thr4 thr3 thr2 thr1 thr0 dacref vdd vss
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


# DECKS

def test_slicer_lines_carry_the_codes_and_the_seed_copies():
    _, names = bench.drawn_cells(NETLIST, 1000, 0.031)
    clocks = {slicer: f"clock_{slicer}" for slicer in bench.SLICERS}
    codes = {slicer: (0, 0) for slicer in bench.SLICERS}
    codes["oh"] = (-31, 127)
    lines = bench.dfe_lines("1000z", names, clocks, codes)
    assert lines[0] == "Xref1000z dacref1000z vdd 0 slicer_ref_m1000"
    assert len(lines) == 9
    line = [entry for entry in lines if entry.startswith("Xsoh")][0].split()
    assert line[:6] == ["Xsoh1000z", "iohp1000z", "iohn1000z", "clock_oh", "oohp1000z", "oohn1000z"]
    assert line[-4:] == ["dacref1000z", "vdd", "0", "slicer_oh_m1000"]
    # trim5..trim0 then thr7..thr0: sign-magnitude, a 1 is vdd
    assert line[6:12] == ["vdd"] * 6
    assert line[12:20] == ["0"] + ["vdd"] * 7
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
    CALIBRATION.replace("trim -6 10 -3 -20", "trim -6 10 -3 -32"),
    CALIBRATION + "seed 1000 status 00000004 trim 0 0 0 0\n",
    CALIBRATION.splitlines()[0] + "\n",
])
def test_garbled_or_missing_calibration_fails(text):
    with pytest.raises(ValueError):
        bench.parse_calibration(text, [1000, 1001, 1002])


# FIGURES

def inputs(first_offset, second_offset, cause=0):
    keys = [(seed, slicer) for seed in (1000, 1001) for slicer in bench.SLICERS]
    before = {key: 0.010 for key in keys}
    before[(1000, "el")] = -0.020
    points = {key: {-31: before[key] - 0.060, 0: before[key], 31: before[key] + 0.064} for key in keys}
    points[(1001, "ol")] = {-31: 0.010 - 0.050, 0: 0.010, 31: 0.010 + 0.070}
    final = {key: 0.001 for key in keys}
    final[(1000, "oh")] = first_offset
    final[(1001, "eh")] = second_offset
    reach = {(seed, slicer): True for seed in (1000, 1001) for slicer in bench.HIGH}
    calibration = {1000: (4, 0, "eh", {}), 1001: (7 if cause else 4, cause, "eh", {})}
    return before, points, final, reach, calibration


def test_figures_from_known_offsets():
    result = bench.figures(*inputs(-0.004, 0.003))
    assert result["offset_mv"] == pytest.approx(4.0)
    assert result["seeds"] == 2
    sigma = np.sqrt((7 * 0.010 ** 2 + 0.020 ** 2) / 8)
    assert result["offset_sigma_mv"] == pytest.approx(1e3 * sigma)
    assert result["trim_reach_mv"] == pytest.approx(50.0)
    assert result["trim_range_sigma"] == pytest.approx(0.050 / sigma)
    assert result["cal_failures"] == 0 and result["reach_failures"] == 0


def test_the_worst_offset_is_found_in_either_place():
    assert bench.figures(*inputs(-0.004, 0.007))["offset_mv"] == pytest.approx(7.0)
    assert bench.figures(*inputs(-0.007, 0.004))["offset_mv"] == pytest.approx(7.0)


def test_a_reversed_trim_gives_a_negative_range():
    before, points, final, reach, calibration = inputs(0.001, 0.001)
    points[(1000, "eh")] = {-31: 0.070, 0: 0.010, 31: -0.050}
    assert bench.figures(before, points, final, reach, calibration)["trim_range_sigma"] < 0


def test_failures_are_counted():
    before, points, final, reach, calibration = inputs(0.001, 0.001, cause=1)
    reach[(1001, "oh")] = False
    result = bench.figures(before, points, final, reach, calibration)
    assert result["cal_failures"] == 1
    assert result["reach_failures"] == 1


def test_figures_need_every_slicer():
    before, points, final, reach, calibration = inputs(0.001, 0.001)
    del final[(1001, "ol")]
    with pytest.raises(ValueError):
        bench.figures(before, points, final, reach, calibration)
    before, points, final, reach, calibration = inputs(0.001, 0.001)
    del reach[(1001, "oh")]
    with pytest.raises(ValueError):
        bench.figures(before, points, final, reach, calibration)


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
    "".join(f"visit 1000 {index} -32 0 31\n" for index in range(4)),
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
    assert bench.crossing({-31: -0.100, 0: -0.031, 31: 0.031}) == (15, 16)
    assert bench.crossing({-31: -0.031, 0: 0.031, 31: 0.100}) == (-16, -15)
    assert bench.crossing({-31: -0.100, 0: -0.090, 31: -0.010}) == (30, 31)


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
        return {(seed, label, slicer): (0.001 * item.trim, 0.0001)
                for seed, label, searches in groups for slicer, item in searches.items() if item.step > 0}

    monkeypatch.setattr(bench, "thresholds", fake)
    requests = {(1000, "eh"): [3, 4], (1000, "ol"): [-2], (1001, "el"): [7]}
    found = bench.measure(None, {}, requests, lambda key, code: Search(code, 0, 0.0, 0.008, 4), "visited", 2e-12)
    assert found == {(1000, "eh", 3): 0.003, (1000, "eh", 4): 0.004, (1000, "ol", -2): -0.002, (1001, "el", 7): 0.007}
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
