import numpy as np
import pytest

from agrrx.mismatch import (device_draw, device_fins, fins, offset_variances, predicted_sigma, renamed, subcircuit,
                            with_one_offset, with_threshold_offsets)

CELL = """.subckt pair a b t vdd vss
Nleft a a t vss nmos_lvt l=20n nfin=4 $ pair
Nright b b t vss nmos_lvt l=20n nfin=4 nf=16 $ wide
Nload a a vdd vdd pmos_lvt l=20n nfin=1 m=25
R1 a b 1k
.ends pair"""


def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand" in line]


def test_fins_counts_every_factor():
    assert fins("l=20n nfin=4") == 4
    assert fins("l=20n nfin=4 nf=16") == 64
    assert fins("l=20n nfin=1 m=25") == 25
    with pytest.raises(ValueError):
        fins("l=20n")


def test_offsets_scale_with_the_root_of_the_fins():
    draws = np.array([offsets(with_threshold_offsets(CELL, seed, "pair", 0.031)) for seed in range(4000)])
    assert draws.shape == (4000, 3)
    assert np.std(draws, axis=0) == pytest.approx([0.031 / 2, 0.031 / 8, 0.031 / 5], rel=0.05)
    assert abs(np.mean(draws[:, 0])) < 0.002


def test_a_draw_follows_seed_role_and_name():
    assert device_draw(1000, "slicer_eh", "ninp") == device_draw(1000, "slicer_eh", "ninp")
    others = {device_draw(1001, "slicer_eh", "ninp"), device_draw(1000, "slicer_el", "ninp"),
              device_draw(1000, "slicer_eh", "ninn")}
    assert device_draw(1000, "slicer_eh", "ninp") not in others and len(others) == 3


def test_a_device_keeps_its_draw_when_another_is_added_before_it():
    text = with_threshold_offsets(CELL, 1000, "pair", 0.031)
    added = CELL.replace("Nleft", "Nextra x x t vss nmos_lvt l=20n nfin=2\nNleft")
    grown = with_threshold_offsets(added, 1000, "pair", 0.031)
    assert len(offsets(grown)) == 4
    assert offsets(grown)[1:] == offsets(text)
    # the device's own name, not its place, picks the draw
    assert offsets(with_threshold_offsets(CELL.replace("Nright", "Nother"), 1000, "pair", 0.031))[1] != offsets(text)[1]


def test_comments_and_other_lines_survive():
    text = with_threshold_offsets(CELL, 1, "pair", 0.031)
    assert "R1 a b 1k" in text
    assert text.splitlines()[1].endswith("$ pair")
    with pytest.raises(ValueError):
        with_threshold_offsets(text, 1, "pair", 0.031)
    with pytest.raises(ValueError):
        with_threshold_offsets(CELL.replace("Nright", "Nleft"), 1, "pair", 0.031)


NETLIST = """* cells
.subckt other x y
R1 x y 1k
.ends other
""" + CELL + """
.subckt pairs a b
.ends pairs
"""


def test_one_subcircuit_is_cut_out_whole():
    text = subcircuit(NETLIST, "pair")
    assert text.splitlines()[0].startswith(".subckt pair a b")
    assert text.splitlines()[-1] == ".ends pair"
    assert "R1 a b 1k" in text and "other" not in text
    with pytest.raises(ValueError):
        subcircuit(NETLIST, "missing")
    with pytest.raises(ValueError):
        subcircuit(NETLIST + CELL, "pair")
    with pytest.raises(ValueError):
        subcircuit(NETLIST.replace(".ends pair", ""), "pair")


def test_renaming_changes_only_the_name():
    text = renamed(subcircuit(NETLIST, "pair"), "pair_m1000")
    assert text.splitlines()[0] == ".subckt pair_m1000 a b t vdd vss"
    assert text.splitlines()[-1] == ".ends pair_m1000"
    assert text.splitlines()[1:-1] == CELL.splitlines()[1:-1]
    with pytest.raises(ValueError):
        renamed("R1 a b 1k", "x")


def test_one_offset_touches_only_its_device():
    text = with_one_offset(CELL, "pair", "nright", 0.012)
    assert offsets(text) == [0.012]
    assert "Nright b b t vss nmos_lvt l=20n nfin=4 nf=16 delvtrand=0.012 $ wide" in text
    with pytest.raises(ValueError):
        with_one_offset(CELL, "pair", "nmissing", 0.012)


def test_fins_of_every_device():
    assert device_fins(CELL) == {"nleft": 4, "nright": 64, "nload": 25}
    with pytest.raises(ValueError):
        device_fins(CELL.replace("Nright", "Nleft"))


def test_predicted_sigma_from_known_sensitivities():
    # a pair of 16 fins at +-1 and a 4-fin device at 0.5: sqrt(2 * (31/4)^2 + (0.5 * 31/2)^2)
    slopes = {"inp": 1.0, "inn": -1.0, "load": 0.5}
    fin_counts = {"inp": 16, "inn": 16, "load": 4}
    assert predicted_sigma(slopes, fin_counts, 0.031) == pytest.approx(np.sqrt(2 * 0.00775 ** 2 + 0.00775 ** 2))
    assert predicted_sigma(slopes, fin_counts, 0.031) == pytest.approx(0.0134234, rel=1e-5)
    variances = offset_variances(slopes, fin_counts, 0.031)
    assert variances["load"] == pytest.approx(0.00775 ** 2)
    # the sign of a sensitivity does not matter, its size does
    assert predicted_sigma({"inp": -2.0}, {"inp": 16}, 0.031) == pytest.approx(0.0155)


@pytest.mark.parametrize("slopes, fin_counts, sigma_vt", [
    ({"inp": 1.0}, {"inn": 16}, 0.031),
    ({"inp": 1.0, "inn": 1.0}, {"inp": 16}, 0.031),
    ({"inp": 1.0}, {"inp": 0}, 0.031),
    ({"inp": 1.0}, {"inp": 2.5}, 0.031),
    ({"inp": float("nan")}, {"inp": 16}, 0.031),
    ({"inp": 1.0}, {"inp": 16}, 0.0),
    ({}, {}, 0.031),
])
def test_missing_or_garbled_sensitivities_fail(slopes, fin_counts, sigma_vt):
    with pytest.raises(ValueError):
        predicted_sigma(slopes, fin_counts, sigma_vt)
