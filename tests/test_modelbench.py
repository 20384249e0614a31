import numpy as np
import pytest

from agrrx import modelbench


def measured():
    waves = [np.linspace(0, 0.2, 3072) * (boost + 1) for boost in range(8)]
    thr = [(-127, -0.25), (-64, -0.13), (0, 0.001), (64, 0.13), (127, 0.25)]
    trim = [(-63, -0.12), (0, 0.001), (63, 0.124)]
    return modelbench.Blocks(1.5e-9, waves, 0.98, 0.28, 0.02, 0.52, thr, trim, 45.5e-12, 49.8, 2.3e-3, 0.125e-9, 0.5e-9)


def test_parameter_file_has_every_item_once():
    text = modelbench.parameter_text("tt_0p700v_25c", measured())
    items = [line.split()[0] for line in text.splitlines() if line and not line.startswith("#")]
    expected = ["corner", "ui_ps", "samples_per_ui", "response_start_ps", "response_samples"] + \
        ["response"] * 8 + ["limit_mv", "thr_table", "trim_table", "slicer_offset_mv", "clock_insertion_ps",
                            "clock_duty_pct", "cal_leak", "noise_mv", "thr_settle_ns", "trim_settle_ns"]
    assert items == expected
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] != "#"}
    assert float(lines["response_start_ps"][0]) == pytest.approx(1500.0)
    assert lines["thr_table"][:3] == ["5", "-127", "-250.0000"]
    assert lines["slicer_offset_mv"] == ["1.0000"] * 4
    assert float(lines["limit_mv"][0]) == pytest.approx(280.0)
    responses = [line.split() for line in text.splitlines() if line.startswith("response ")]
    assert [row[1] for row in responses] == [str(boost) for boost in range(8)]
    assert all(len(row) == 2 + 3072 for row in responses)
    assert float(responses[1][-1]) == pytest.approx(400.0)
    assert lines["cal_leak"] == ["0.0023"]
    assert lines["thr_settle_ns"] == ["0.1250"]
    assert lines["trim_settle_ns"] == ["0.5000"]


def test_parameter_file_refuses_a_cal_leak_beyond_its_range():
    for leak in (-1e-3, 1.5, float("nan")):
        blocks = measured()
        blocks.cal_leak = leak
        with pytest.raises(ValueError):
            modelbench.parameter_text("tt_0p700v_25c", blocks)


def test_figures_parse_strictly():
    text = "noise\nboost = 7\nphase_ps = 2044.5\ntrim_eh = -3\n"
    assert modelbench.parse_figures(text, ("boost", "trim_eh")) == {"boost": 7, "phase_ps": 2044.5, "trim_eh": -3}
    with pytest.raises(ValueError):
        modelbench.parse_figures(text, ("boost", "thr_eh"))
    with pytest.raises(ValueError):
        modelbench.parse_figures("boost = 7\nboost = 6\n", ("boost",))
    with pytest.raises(ValueError):
        modelbench.parse_figures("boost = seven\n", ("boost",))
    with pytest.raises(ValueError):
        modelbench.parse_figures("boost = nan\n", ("boost",))


def test_every_model_source_is_there():
    for pattern in modelbench.MODEL_SOURCES:
        assert sorted(modelbench.ROOT.glob(pattern)), pattern
