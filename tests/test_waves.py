from pathlib import Path

import numpy as np
import pytest

from agrrx.waves import crossings, read_wrdata, sample

CASES = Path(__file__).parent / "cases"


def test_reads_named_columns():
    table = read_wrdata(CASES / "wrdata_ok.txt", names=["v(a)", "i(vdd)"])
    assert table["v(a)"][1] == pytest.approx(0.7)
    assert np.all(table["i(vdd)"] == -1e-3)
    assert table["time"][-1] == pytest.approx(2e-12)


@pytest.mark.parametrize("name", ["wrdata_ragged.txt", "wrdata_nan.txt", "wrdata_text.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name)


def test_missing_file_and_vector_fail():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "no_such_file.txt")
    with pytest.raises(ValueError):
        read_wrdata(CASES / "wrdata_ok.txt", names=["v(b)"])


def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert crossings(t, v, 0.25, -1) == pytest.approx([1.75, 3.75])
    assert crossings(t, v, 0.25, 0) == pytest.approx([0.25, 1.75, 2.25, 3.75])


def test_sample_inside_record_only():
    t = np.array([0.0, 1.0])
    assert sample(t, [0.0, 2.0], 0.25)[0] == pytest.approx(0.5)
    with pytest.raises(ValueError):
        sample(t, [0.0, 2.0], 1.5)
