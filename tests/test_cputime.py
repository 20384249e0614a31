import pytest

from agrrx import cputime
from agrrx.cputime import CpuError


def write(folder, relative, text, name="run.log"):
    path = folder / relative / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_command_and_deck_minutes(tmp_path):
    write(tmp_path, "spec/lane/tt_0p700v_25c", "errors = 0\ncpu_minutes = 7.50\n", "command.log")
    write(tmp_path, "spec/lane/tt_0p700v_25c_wirefactor2", "cpu_minutes = 2.5\n")
    write(tmp_path, "spec/slicer/tt_0p700v_25c",
          "Total analysis time (seconds) = 60\nTotal analysis time (seconds) = 30\n")
    (tmp_path / "spec/slicer/tt_0p700v_25c/post.log").write_text("cpu_minutes = 99\n")
    write(tmp_path, "faults/trim_sign/run/spec/slicer/ff_0p735v_m40c", "Total analysis time (seconds) = 120\n")
    write(tmp_path, "faults/trim_sign", "FAIL  spec  0 of 1 items passed\n")
    rows = cputime.table(tmp_path)
    assert rows["lane"] == (2, 10.0)
    assert rows["slicer"] == (1, 1.5)
    assert rows["fault trim_sign"] == (1, 2.0)
    text = cputime.markdown(rows)
    assert "| all | 4 | 13.5 |" in text
    assert text.index("| slicer |") < text.index("| fault trim_sign |")


def test_missing_time_fails(tmp_path):
    write(tmp_path, "spec/clock/tt_0p700v_25c", "duty_pct = 50\n")
    with pytest.raises(CpuError, match="no CPU time"):
        cputime.table(tmp_path)


def test_garbled_and_doubled_fail():
    with pytest.raises(CpuError):
        cputime.run_minutes("cpu_minutes = fast\n")
    with pytest.raises(CpuError, match="more than once"):
        cputime.run_minutes("cpu_minutes = 1\ncpu_minutes = 2\n")
    with pytest.raises(CpuError, match="both"):
        cputime.run_minutes("cpu_minutes = 1\nTotal analysis time (seconds) = 2\n")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(CpuError, match="no run logs"):
        cputime.table(tmp_path)
    write(tmp_path, "other/x", "cpu_minutes = 1\n")
    with pytest.raises(CpuError, match="no run logs"):
        cputime.table(tmp_path)
