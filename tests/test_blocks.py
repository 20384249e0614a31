import re
from pathlib import Path

import numpy as np
import pytest

from agrrx import blocks, mismatchbench
from agrrx.spice import SLICERS, TX_EDGE, TX_SWING, UI, Corner

VDD = 0.7


def ac_table(freq, transfer):
    return {"frequency": freq, "hre": transfer.real, "him": transfer.imag}


def low_pass(freq, gain, delay, corner):
    return gain * np.exp(-2j * np.pi * freq * delay) / (1 + 1j * freq / corner)


def reference_response(times, gain, delay, corner):
    """The symbol trapezoid through a first-order low pass, by fine convolution."""
    step = 0.2e-12
    t = np.arange(0, 1.2e-9, step)
    trapezoid = TX_SWING * np.clip(np.minimum(t / TX_EDGE, (UI + TX_EDGE - t) / TX_EDGE), 0, 1)
    tau = 1 / (2 * np.pi * corner)
    kernel = np.exp(-t / tau) / tau * step
    wave = gain * np.convolve(trapezoid, kernel)[:t.size]
    return np.interp(times - delay, t, wave, left=0.0)


def test_symbol_response_of_a_known_low_pass():
    freq = np.arange(blocks.AC_POINTS) * blocks.AC_STEP
    times = np.arange(0, 1.5e-9, 1e-12)
    found = blocks.symbol_response(freq, low_pass(freq, 1.5, 0.6e-9, 5e9), times)
    truth = reference_response(times, 1.5, 0.6e-9, 5e9)
    assert np.max(np.abs(found - truth)) < 0.01 * truth.max()
    assert times[np.argmax(found)] == pytest.approx(times[np.argmax(truth)], abs=2e-12)


def test_symbol_response_scales_and_shifts():
    freq = np.arange(blocks.AC_POINTS) * blocks.AC_STEP
    times = np.arange(0, 1.5e-9, 1e-12)
    one = blocks.symbol_response(freq, low_pass(freq, 1.0, 0.5e-9, 8e9), times)
    two = blocks.symbol_response(freq, low_pass(freq, 2.0, 0.7e-9, 8e9), times)
    assert two.max() == pytest.approx(2 * one.max(), rel=1e-6)
    assert times[np.argmax(two)] - times[np.argmax(one)] == pytest.approx(0.2e-9, abs=1.5e-12)
    # the area of the response is the DC gain times the symbol's area
    assert one.sum() * 1e-12 == pytest.approx(TX_SWING * UI, rel=0.01)


def test_responses_share_one_grid_with_the_lead():
    freq = np.arange(blocks.AC_POINTS) * blocks.AC_STEP
    tables = [ac_table(freq, low_pass(freq, 1.0, delay, 8e9)) for delay in (1.0e-9, 1.1e-9)]
    start, waves = blocks.responses(tables)
    step = UI / blocks.SAMPLES_PER_UI
    first_peak = start + np.argmax(waves[0]) * step
    assert first_peak - start == pytest.approx(blocks.RESPONSE_LEAD_UI * UI, abs=step)
    assert np.argmax(waves[1]) - np.argmax(waves[0]) == pytest.approx(0.1e-9 / step, abs=1)
    assert all(wave.size == blocks.RESPONSE_UI * blocks.SAMPLES_PER_UI for wave in waves)


def test_ac_sweep_must_start_at_zero_and_be_linear():
    freq = np.arange(1, 100) * 50e6
    with pytest.raises(ValueError):
        blocks.transfer_from_ac(ac_table(freq, np.ones(freq.size, complex)))
    freq = np.concatenate(([0.0], np.geomspace(1e6, 50e9, 99)))
    with pytest.raises(ValueError):
        blocks.transfer_from_ac(ac_table(freq, np.ones(freq.size, complex)))


def test_limit_fit_recovers_gain_and_limit():
    vin = np.arange(-0.8, 0.8001, 0.01)
    vout = 0.005 + 0.25 * np.tanh(1.2 * vin / 0.25)
    gain, limit, error = blocks.limit_from_dc({"vin": vin, "vout": vout})
    assert gain == pytest.approx(1.2, rel=0.01)
    assert limit == pytest.approx(0.25, rel=0.005)
    assert error < 0.001
    vout = 0.125 * np.tanh(2.4 * vin / 0.125)
    gain, limit, _ = blocks.limit_from_dc({"vin": vin, "vout": vout})
    assert (gain, limit) == pytest.approx((2.4, 0.125), rel=0.01)


def test_limit_fit_rejects_bad_sweeps():
    vin = np.arange(-0.8, 0.8001, 0.01)
    with pytest.raises(ValueError):
        blocks.limit_from_dc({"vin": vin[::-1], "vout": np.tanh(vin)})
    with pytest.raises(ValueError):
        blocks.limit_from_dc({"vin": vin[vin > 0.05], "vout": np.tanh(vin[vin > 0.05])})
    with pytest.raises(ValueError):
        blocks.limit_from_dc({"vin": vin, "vout": -np.tanh(vin)})
    with pytest.raises(KeyError):
        blocks.limit_from_dc({"vin": vin})


def search_record(targets, cycles=blocks.SEARCH_CYCLES):
    """Clock and search inputs that close on each target as the bench's search does."""
    period = 2 * UI
    t = np.arange(0, (cycles + 1) * period, 0.5e-12)
    table = {"time": t, "v(clk)": np.where((t % period) < period / 2, VDD, 0.0)}
    for index, target in enumerate(targets):
        value, step = blocks.search_centre(blocks.search_points()[index]), blocks.SEARCH_FIRST_STEP
        track = np.full_like(t, value)
        for cycle in range(cycles + 1):
            track[t >= cycle * period + 0.75 * period] = value
            value += step if value < target else -step
            step *= blocks.SEARCH_DECAY
        table[f"v(track{index})"] = track
    return table


def test_search_reads_each_threshold():
    targets = [-0.2, -0.15, -0.1, 0.002, 0.1, 0.15, 0.2, -0.06, 0.05]
    found = blocks.thresholds_from_search(search_record(targets), blocks.search_points(), VDD)
    for point, target in zip(blocks.search_points(), targets):
        assert found[point] == pytest.approx(target, abs=3e-4)


def test_search_out_of_range_or_unsettled_fails():
    # thr 127 starts at +0.3 V, so +0.89 V and -0.29 V lie beyond the check
    for far in (0.89, -0.29):
        targets = [-0.2, -0.15, -0.1, 0.0, 0.1, 0.15, far, -0.06, 0.05]
        with pytest.raises(ValueError):
            blocks.thresholds_from_search(search_record(targets), blocks.search_points(), VDD)
    with pytest.raises(ValueError):
        blocks.thresholds_from_search(search_record([-0.2, -0.15, -0.1, 0.0, 0.1, 0.15, 0.2, -0.06, 0.05], cycles=8),
                                      blocks.search_points(), VDD)


def test_search_schedule_reaches_and_resolves():
    # the steps sum beyond the range check, and the last steps are finer than 0.3 mV
    total = blocks.SEARCH_FIRST_STEP / (1 - blocks.SEARCH_DECAY)
    assert total >= 0.6 > blocks.SEARCH_LIMIT
    last = blocks.SEARCH_FIRST_STEP * blocks.SEARCH_DECAY ** (blocks.SEARCH_CYCLES - blocks.SEARCH_LAST)
    assert last < 3e-4
    # thr -127 at -0.65 V and thr 127 at +0.1 V, both inside a search from its centre
    targets = [-0.65, -0.0004, 0.0377, -0.2512, 0.1234, 0.0811, 0.1, -0.5, 0.5]
    found = blocks.thresholds_from_search(search_record(targets), blocks.search_points(), VDD)
    for point, target in zip(blocks.search_points(), targets):
        assert found[point] == pytest.approx(target, abs=3e-4)


def test_search_centres_follow_the_code():
    assert blocks.search_centre(("thr", 127)) == pytest.approx(blocks.SEARCH_REACH)
    assert blocks.search_centre(("thr", -64)) == pytest.approx(-blocks.SEARCH_REACH * 64 / 127)
    assert blocks.search_centre(("trim", 63)) == 0.0
    with pytest.raises(ValueError):
        blocks.search_centre(("gain", 3))


def test_search_deck_starts_from_the_operating_point(tmp_path):
    corner = Corner("tt_0p700v_25c", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines, output, tstop = blocks.search_deck(corner, 0.52)
    text = "\n".join(lines)
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    assert "noopiter gminsteps=0" in text
    assert "Vdd vdd 0 {vdd}" in lines and not any(line.startswith("Vdd vdd 0 PWL") for line in lines)
    assert lines.count("Xref dacref vdd 0 slicer_ref") == 1
    slicers = [line for line in lines if line.startswith("Xs")]
    assert len(slicers) == len(blocks.search_points())
    assert all(line.endswith(" dacref vdd 0 slicer") for line in slicers)
    # thr -127 ties the sign and every magnitude bit high, trim untouched
    assert slicers[0].split()[6:21] == ["0"] * 7 + ["vdd"] * 8
    assert tstop == pytest.approx(blocks.SEARCH_START + 7.5e-12 + blocks.SEARCH_CYCLES * 2 * UI)
    # each search starts at its centre, thr -127 below zero and trim +63 at zero
    assert ".ic v(track0)=-0.3000" in lines and ".ic v(track8)=0.0000" in lines
    # the SR latches are held through the operating point, not merely started
    assert ".ic v(q0)=0 v(qb0)={vdd} v(s0p)={vdd} v(s0n)={vdd}" in lines and ".nodeset" not in text
    assert output == "search.txt"


def test_clock_deck_sources_set_no_breakpoints(tmp_path):
    corner = Corner("tt_0p700v_25c", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    zero = {name: 0 for name in ("eh", "el", "oh", "ol")}
    lines, output, tstop = blocks.clock_deck(corner, zero, zero)
    assert not any("PULSE" in line for line in lines)
    assert any(line.startswith("Bckp ckps 0 V=") for line in lines)
    assert any(line.startswith("Bckn ckns 0 V=") for line in lines)
    assert tstop == pytest.approx(blocks.CLOCK_SETTLE + blocks.CLOCK_PERIODS * 2 * UI)
    assert output == "clock.txt"


def test_tables_must_rise_and_compose():
    found = {("thr", -127): -0.25, ("thr", -96): -0.19, ("thr", -64): -0.13, ("thr", 0): 0.002, ("thr", 64): 0.13,
             ("thr", 96): 0.19, ("thr", 127): 0.25, ("trim", -63): -0.062, ("trim", 63): 0.066}
    thr, trim = blocks.slicer_tables(found)
    assert trim == [(-63, -0.062), (0, 0.002), (63, 0.066)]
    assert blocks.slicer_threshold(thr, trim, 32, 0) == pytest.approx(0.066)
    assert blocks.slicer_threshold(thr, trim, 0, -63) == pytest.approx(-0.062)
    assert blocks.slicer_threshold(thr, trim, -64, 63) == pytest.approx(-0.13 + 0.064)
    with pytest.raises(ValueError):
        blocks.slicer_threshold(thr, trim, 0, 64)
    found[("thr", 64)] = 0.26
    with pytest.raises(ValueError):
        blocks.slicer_tables(found)


def clock_record(delay, duty, periods=30, drift=0.0):
    """Source and CLK square waves; CLK's delay grows by drift a period."""
    period = 2 * UI
    t = np.arange(0, periods * period, 0.25e-12)
    source = np.where((t % period) < period / 2, VDD, 0.0)
    shift = delay + drift * t / period
    clk = np.where(((t - shift) % period) < duty * period, VDD, 0.0)
    return {"time": t, "v(ckps)": source, "v(clk)": clk}


def test_clock_figures_known_answers():
    insertion, duty = blocks.clock_figures(clock_record(45e-12, 0.48), VDD, 2 * UI, 2e-9)
    assert insertion == pytest.approx(45e-12, abs=0.5e-12)
    assert duty == pytest.approx(48.0, abs=0.3)
    insertion, duty = blocks.clock_figures(clock_record(70e-12, 0.52), VDD, 2 * UI, 2e-9)
    assert insertion == pytest.approx(70e-12, abs=0.5e-12)
    assert duty == pytest.approx(52.0, abs=0.3)


def test_clock_figures_short_window_and_drift():
    window = blocks.CLOCK_PERIODS * 2 * UI
    insertion, duty = blocks.clock_figures(clock_record(45e-12, 0.5, periods=20, drift=0.05e-12), VDD, 2 * UI,
                                           window)
    assert insertion == pytest.approx(45e-12 + 18 * 0.05e-12, abs=0.5e-12)
    assert duty == pytest.approx(50.0, abs=0.3)
    # a path still settling by 0.3 ps a period moves about 0.6 ps over three source edges
    with pytest.raises(ValueError):
        blocks.clock_figures(clock_record(45e-12, 0.5, periods=20, drift=0.3e-12), VDD, 2 * UI, window)


def test_clock_figures_need_enough_periods():
    with pytest.raises(ValueError):
        blocks.clock_figures(clock_record(45e-12, 0.5, periods=2), VDD, 2 * UI, 0.2e-9)


def test_common_mode_at_zero_input():
    vin = np.arange(-0.8, 0.8001, 0.01)
    table = {"vin": vin, "vout": 0.2 * np.tanh(vin), "vcm": 0.52 - 0.01 * vin ** 2 + 0.002 * vin}
    assert blocks.common_mode(table) == pytest.approx(0.52, abs=1e-6)
    with pytest.raises(KeyError):
        blocks.common_mode({"vin": vin, "vout": vin})


def cal_tables(leak, points=blocks.CAL_LEAK_POINTS):
    """AC tables with cal high and low; the high one is the low one times leak(f)."""
    freq = np.arange(points) * blocks.AC_STEP
    low = low_pass(freq, 0.45, 2.4e-9, 6e9)
    return ac_table(freq, low * leak(freq)), ac_table(freq, low)


def test_cal_leak_of_a_capacitive_path():
    # a capacitor across the off gates: the leak rises with frequency to the band's edge
    high, low = cal_tables(lambda f: 2.3e-3j * f / blocks.CAL_LEAK_BAND)
    assert blocks.cal_leak(high, low) == pytest.approx(2.3e-3, rel=1e-9)
    doubled, _ = cal_tables(lambda f: 4.6e-3j * f / blocks.CAL_LEAK_BAND)
    assert blocks.cal_leak(doubled, low) == pytest.approx(4.6e-3, rel=1e-9)


def test_cal_leak_is_the_largest_ratio_inside_the_band():
    def bump(f):
        return np.exp(-((f - 3e9) / 0.5e9) ** 2)

    def ramp(f):
        return f / blocks.CAL_LEAK_BAND

    high, low = cal_tables(lambda f: 4e-3 * bump(f) + 1e-3 * ramp(f))
    assert blocks.cal_leak(high, low) == pytest.approx(4e-3 + 1e-3 * 3 / 8, rel=0.01)
    high, low = cal_tables(lambda f: 1e-3 * bump(f) + 4e-3 * ramp(f))
    assert blocks.cal_leak(high, low) == pytest.approx(4e-3, rel=1e-6)
    # a longer sweep that climbs far above the band changes nothing
    high, low = cal_tables(lambda f: 2e-3 * ramp(f) + 0.5 * (f > 1.5 * blocks.CAL_LEAK_BAND),
                           points=2 * blocks.CAL_LEAK_POINTS)
    assert blocks.cal_leak(high, low) == pytest.approx(2e-3, rel=1e-6)


def test_cal_leak_refuses_swapped_short_or_garbled_sweeps():
    high, low = cal_tables(lambda f: 2e-3 * (1 + f / blocks.CAL_LEAK_BAND))
    with pytest.raises(ValueError):
        blocks.cal_leak(low, high)
    short_high, short_low = cal_tables(lambda f: 2e-3 + 0 * f, points=blocks.CAL_LEAK_POINTS - 40)
    with pytest.raises(ValueError):
        blocks.cal_leak(short_high, short_low)
    with pytest.raises(ValueError):
        blocks.cal_leak(high, short_low)
    with pytest.raises(ValueError):
        blocks.cal_leak({"frequency": high["frequency"], "hre": high["hre"]}, low)
    garbled = dict(high, hre=np.where(np.arange(high["hre"].size) == 20, np.nan, high["hre"]))
    with pytest.raises(ValueError):
        blocks.cal_leak(garbled, low)
    dead = dict(low, hre=0 * low["hre"], him=0 * low["him"])
    with pytest.raises(ValueError):
        blocks.cal_leak(high, dead)


def test_compression_of_the_main_cursor():
    wave = np.concatenate((np.zeros(10), [0.05, 0.2, 0.08], np.zeros(10)))
    assert blocks.compression(wave, 0.1) == pytest.approx(2 / np.tanh(2), rel=1e-12)
    assert blocks.compression(wave, 0.2) == pytest.approx(1 / np.tanh(1), rel=1e-12)
    # far below the limit nothing is compressed
    assert blocks.compression(wave, 100.0) == pytest.approx(1.0, abs=1e-5)
    for bad_wave, bad_limit in ((-wave, 0.1), (wave, 0.0), (wave, -0.1), (wave, float("nan"))):
        with pytest.raises(ValueError):
            blocks.compression(bad_wave, bad_limit)


def test_cal_leak_deck_runs_cal_high_then_low_at_the_top_boost(tmp_path):
    corner = Corner("tt_0p700v_25c", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    lines, outputs = blocks.cal_leak_deck(corner)
    assert f".param code={blocks.CAL_LEAK_BOOST}" in lines
    assert "Xterm padp padn tp tn vcm cal vdd 0 termination" in lines
    assert "Vcal cal 0 {vdd}" in lines
    sweeps = [index for index, line in enumerate(lines) if line.startswith("ac lin")]
    assert len(sweeps) == 2
    assert lines.index("alter vcal dc=0") > sweeps[0]
    assert lines.index("alter vcal dc=0") < sweeps[1]
    assert lines[sweeps[0]].split()[2:] == [str(blocks.CAL_LEAK_POINTS), "0", "8e+09"]
    assert outputs == ["cal_high.txt", "cal_low.txt"]
    assert lines.index("wrdata cal_high.txt hre him") < lines.index("alter vcal dc=0")


WIRE = re.compile(r"^Cwire\w*\s+\S+\s+(?:0|vss)\s+\{([0-9.]+f)\*wirefactor\}", re.M)


def test_every_deck_loads_the_slicer_inputs_with_the_lanes_route(tmp_path):
    root = Path(blocks.__file__).resolve().parent.parent
    for name in ("circuits/dfe.sp", "benches/frontend.sp", "benches/cal_residual.sp", "benches/slicer.sp"):
        found = WIRE.findall((root / name).read_text())
        assert found == [blocks.SLICER_WIRE] * 2, name
    corner = Corner("tt_0p700v_25c", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    for lines in (blocks.front_end_deck(corner)[0], blocks.cal_leak_deck(corner)[0]):
        assert WIRE.findall("\n".join(lines)) == [blocks.SLICER_WIRE] * 2
    lines = blocks.search_deck(corner, 0.52)[0]
    assert WIRE.findall("\n".join(lines)) == [blocks.SLICER_WIRE] * 2 * len(blocks.search_points())
    names = {role: role for role in ("termination", "bias", "ctle", "gain", "slicer_ref")}
    names.update({f"slicer_{name}": "slicer" for name in SLICERS})
    searches = {name: mismatchbench.Search(0, 0, 0.0, 0.01, 8) for name in SLICERS}
    lines, _ = mismatchbench.group_lines("1000a", names, searches)
    assert WIRE.findall("\n".join(lines)) == [blocks.SLICER_WIRE] * 2
