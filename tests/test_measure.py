import numpy as np
import pytest

from agrrx import measure
from agrrx.prbs import prbs7

UI = 62.5e-12


def test_bit_errors_finds_offset_and_counts_flips():
    sent = prbs7(300)
    received = sent[5:205].copy()
    received[[10, 50, 150]] ^= 1
    offset, errors, bits = measure.bit_errors(sent, received, range(0, 20))
    assert (offset, errors, bits) == (5, 3, 200)


def test_bit_errors_skips_unsettled_bits_and_prefers_earlier_offsets():
    sent = prbs7(300)
    received = np.concatenate(([1 - sent[0]] * 4, sent[:200]))
    offset, errors, bits = measure.bit_errors(sent, received, [-4, -4 + 127], first_sent=8)
    assert (offset, errors) == (-4, 0)
    assert bits == 200 - 8
    assert measure.bit_errors(sent, received, [-4 + 127, -4], first_sent=8)[0] == 123


def test_bit_errors_rejects_bad_input():
    sent = prbs7(50)
    with pytest.raises(ValueError):
        measure.bit_errors(sent, [0, 1, 2], range(3))
    with pytest.raises(ValueError):
        measure.bit_errors(sent, [], range(3))
    with pytest.raises(ValueError):
        measure.bit_errors(sent, sent[:10], range(3), least_bits=254)


def four_level_samples(levels, bits, phases, ui):
    """Class levels scaled by a triangle over one UI, so the eye is known."""
    bits = np.asarray(bits)
    shape = np.clip(1 - np.abs(phases) / (ui / 2), 0, None)
    value = np.array([levels[(int(p), int(c))] for p, c in zip(np.r_[0, bits[:-1]], bits)])
    return value[:, None] * shape[None, :]


def test_inner_eye_known_answer():
    bits = prbs7(127)
    phases = np.arange(-40e-12, 40e-12 + 1e-13, 1e-12)
    levels = {(1, 1): 0.30, (1, 0): -0.10, (0, 1): 0.10, (0, 0): -0.30}
    samples = four_level_samples(levels, bits, phases, UI)
    height, width, best = measure.inner_eye(samples, bits, 0.05, -0.05, phases, UI)
    # the nearest classes sit 0.15 from their thresholds at the centre
    assert height == pytest.approx(0.30, abs=1e-9)
    assert best == pytest.approx(0.0, abs=1e-15)
    # (1,1) and (0,0) reach their thresholds where the triangle is down to 1/6
    assert width == pytest.approx(5 / 6, abs=1.5e-12 / UI)


@pytest.mark.parametrize("worst", [(1, 1), (0, 0)])
def test_inner_eye_takes_the_worst_class_either_way(worst):
    bits = prbs7(127)
    phases = np.array([0.0])
    levels = {(1, 1): 0.30, (1, 0): -0.10, (0, 1): 0.10, (0, 0): -0.30}
    levels[worst] = 0.12 if worst == (1, 1) else -0.12
    samples = four_level_samples(levels, bits, phases, UI)
    height, _, _ = measure.inner_eye(samples, bits, 0.10, -0.10, phases, UI)
    assert height == pytest.approx(0.04)


def test_inner_eye_closed_and_bad_thresholds():
    bits = prbs7(127)
    phases = np.array([0.0])
    levels = {(1, 1): 0.30, (1, 0): -0.10, (0, 1): 0.10, (0, 0): -0.30}
    samples = four_level_samples(levels, bits, phases, UI)
    height, width, _ = measure.inner_eye(samples, bits, 0.35, -0.05, phases, UI)
    assert height < 0 and width == 0
    with pytest.raises(ValueError):
        measure.inner_eye(samples[:-1], bits, 0.1, -0.1, phases, UI)


def test_inner_eye_with_negative_h1():
    bits = prbs7(127)
    phases = np.array([0.0])
    levels = {(1, 1): 0.10, (1, 0): -0.30, (0, 1): 0.30, (0, 0): -0.10}
    samples = four_level_samples(levels, bits, phases, UI)
    height, _, _ = measure.inner_eye(samples, bits, -0.10, 0.10, phases, UI)
    assert height == pytest.approx(0.40)
    # the same thresholds swapped judge every class against the wrong one
    height, _, _ = measure.inner_eye(samples, bits, 0.10, -0.10, phases, UI)
    assert height == pytest.approx(0.0, abs=1e-12)


def test_worst_latency_in_both_orders():
    assert measure.worst_latency([3.0, 5.0], [1.0, 1.5]) == pytest.approx(3.5)
    assert measure.worst_latency([5.0, 3.0], [1.5, 1.0]) == pytest.approx(3.5)
    with pytest.raises(ValueError):
        measure.worst_latency([1.0], [2.0])
    with pytest.raises(ValueError):
        measure.worst_latency([1.0, 2.0], [0.5])


def test_energy_per_bit_known_answer_and_sign():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, 1e-3)
    energy = measure.energy_per_bit(t, current, 0.7, 1e-9, 9e-9, 16e9)
    assert energy == pytest.approx(0.7e-3 / 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, -current, 0.7, 1e-9, 9e-9, 16e9)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 1e-9, 11e-9, 16e9)


def test_energy_window_interpolates_its_ends():
    t = np.array([0.0, 1.0, 2.0])
    current = np.array([0.0, 2.0, 0.0])
    # charge from 0.5 to 1.5 under the triangle is 1.5, over one second
    assert measure.energy_per_bit(t, current, 1.0, 0.5, 1.5, 1.0) == pytest.approx(1.5)


def test_clock_to_output_uses_the_edge_before():
    clock = [0.0, 10.0, 20.0]
    outputs = [12.0, 3.0, 25.0]
    assert sorted(measure.clock_to_output(clock, outputs, 10.0)) == pytest.approx([2.0, 3.0, 5.0])
    with pytest.raises(ValueError):
        measure.clock_to_output([], outputs, 10.0)


def test_superpose_of_a_rectangle_is_nrz():
    bits = prbs7(127)
    response = np.ones(4)
    wave = measure.superpose(response, bits, 4)
    assert np.array_equal(wave, np.repeat(2.0 * bits - 1.0, 4))


def test_superpose_wraps_a_long_response():
    bits = np.array([1, 0, 0])
    response = np.array([1.0, 0.5, 0.25, 0.0, 0.0, 0.0, 0.1])
    wave = measure.superpose(response, bits, 1)
    # symbol +1 at 0, -1 at 1 and 2, period 3
    expected = np.zeros(3)
    for start, symbol in ((0, 1), (1, -1), (2, -1)):
        for index, value in enumerate(response):
            expected[(start + index) % 3] += symbol * value
    assert wave == pytest.approx(expected)


def test_edge_offsets():
    assert measure.edge_offsets([1.5, 4.2, 9.0], [1.0, 4.0], 1.0) == pytest.approx([0.5, 0.2])
    with pytest.raises(ValueError):
        measure.edge_offsets([5.0], [1.0], 1.0)


def nrz_record(bits, start, delay, gain=1.0, step=1e-12, tail=3e-9):
    t = np.arange(0.0, start + bits.size * UI + tail, step)
    index = np.floor((t - start - delay) / UI).astype(int)
    value = np.where((index >= 0) & (index < bits.size), bits[np.clip(index, 0, bits.size - 1)], 0)
    return t, gain * (2.0 * value - 1.0)


def test_correlation_delay_known_answer():
    bits = prbs7(200)
    t, v = nrz_record(bits, 1e-9, 2.013e-9, gain=0.1)
    assert measure.correlation_delay(t, v, bits, 1e-9, UI, 2.5e-9) == pytest.approx(2.013e-9, abs=1.5e-12)


def test_correlation_delay_rejects_an_inverted_or_short_record():
    bits = prbs7(200)
    t, v = nrz_record(bits, 1e-9, 1.0e-9)
    with pytest.raises(ValueError):
        measure.correlation_delay(t, -v, bits, 1e-9, UI, 1.5e-9)
    with pytest.raises(ValueError):
        measure.correlation_delay(t, v, bits, 1e-9, UI, 4e-9)


def test_eye_at_the_instant_known_answer():
    bits = prbs7(127)
    offsets = np.arange(-40e-12, 40e-12 + 1e-13, 1e-12)
    offsets[np.argmin(np.abs(offsets))] = 0.0
    levels = {(1, 1): 0.30, (1, 0): -0.10, (0, 1): 0.10, (0, 0): -0.30}
    # the eye peaks 5 ps after the instant
    samples = four_level_samples(levels, bits, offsets - 5e-12, UI)
    height, width = measure.eye_at(samples, bits, 0.05, -0.05, offsets, UI)
    # at the instant the triangle is down to 0.84, and (1,0) and (0,1) lie nearest their thresholds
    assert height == pytest.approx(2 * (0.10 * 0.84 + 0.05), abs=1e-9)
    assert width == pytest.approx(5 / 6, abs=1.5e-12 / UI)
    best_height, _, best = measure.inner_eye(samples, bits, 0.05, -0.05, offsets, UI)
    assert best == pytest.approx(5e-12)
    assert best_height == pytest.approx(0.30, abs=1e-9)


def test_eye_at_a_closed_instant_has_no_width():
    bits = prbs7(127)
    offsets = np.arange(-60e-12, 60e-12 + 1e-13, 1e-12)
    offsets[np.argmin(np.abs(offsets))] = 0.0
    levels = {(1, 1): 0.30, (1, 0): -0.10, (0, 1): 0.10, (0, 0): -0.30}
    # open about +45 ps, closed at the instant
    samples = four_level_samples(levels, bits, offsets - 45e-12, UI)
    height, width = measure.eye_at(samples, bits, 0.05, -0.05, offsets, UI)
    assert height < 0 and width == 0.0
    assert measure.inner_eye(samples, bits, 0.05, -0.05, offsets, UI)[0] == pytest.approx(0.30, abs=1e-9)


def test_eye_at_needs_exactly_one_zero_offset():
    bits = prbs7(127)
    offsets = np.array([-2e-12, -1e-12, 1e-12])
    levels = {(1, 1): 0.30, (1, 0): -0.10, (0, 1): 0.10, (0, 0): -0.30}
    samples = four_level_samples(levels, bits, offsets, UI)
    with pytest.raises(ValueError, match="zero"):
        measure.eye_at(samples, bits, 0.05, -0.05, offsets, UI)
    with pytest.raises(ValueError):
        measure.eye_at(samples[:, :2], bits, 0.05, -0.05, offsets, UI)
    samples[3, 0] = np.nan
    with pytest.raises(ValueError, match="finite"):
        measure.eye_at(samples, bits, 0.05, -0.05, np.array([0.0, -1e-12, 1e-12]), UI)


def test_open_width_about_an_index():
    phases = np.arange(10.0)
    heights = np.array([-1, 1, 2, 3, -1, 1, 1, 1, 1, -1], float)
    assert measure.open_width(heights, phases, 2, 1.0) == pytest.approx(3.0)
    assert measure.open_width(heights, phases, 6, 1.0) == pytest.approx(4.0)
    assert measure.open_width(heights, phases, 4, 1.0) == 0.0
    with pytest.raises(ValueError):
        measure.open_width(heights, phases, 10, 1.0)


def test_nearest_edges_in_either_order():
    edges = [10.0, 0.0, 20.0]
    assert measure.nearest_edges(edges, [1.0, 9.0, 14.0, 16.0], 5.0) == pytest.approx([0.0, 10.0, 10.0, 20.0])
    assert measure.nearest_edges(edges, [21.0], 5.0) == pytest.approx([20.0])
    with pytest.raises(ValueError, match="no clock edge within"):
        measure.nearest_edges(edges, [27.0], 5.0)
    with pytest.raises(ValueError, match="no clock edge"):
        measure.nearest_edges([], [1.0], 5.0)


# EYE CENTRE
def test_eye_centre_of_an_asymmetric_eye():
    phases = np.arange(0.0, 61.0)
    heights = np.where(phases <= 20, 10.0 * (phases - 10), 100.0 - 2.0 * (phases - 20))
    # half height 50 at 15 on the steep side and at 45 on the slow one, where the peak is at 20
    assert measure.eye_centre(heights, phases) == pytest.approx(30.0)
    assert measure.eye_centre(heights[::-1], -phases[::-1]) == pytest.approx(-30.0)


def test_eye_centre_stays_put_under_a_notch_beside_the_peak():
    phases = np.arange(0.0, 81.0)
    heights = 100.0 - 0.2 * (phases - 40.0) ** 2 / 4
    heights[38:43] -= 12.0
    heights[46] += 3.0
    assert phases[np.argmax(heights)] != 40.0
    assert measure.eye_centre(heights, phases) == pytest.approx(40.0, abs=0.01)


def test_eye_centre_interpolates_between_points():
    phases = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    heights = np.array([0.0, 40.0, 100.0, 80.0, 0.0])
    # 50 lies at 11.67 and at 33.75
    assert measure.eye_centre(heights, phases) == pytest.approx((11.0 + 2.0 / 3.0 + 33.75) / 2)


@pytest.mark.parametrize("heights, phases", [
    ([-1.0, -2.0, -1.0], [0.0, 1.0, 2.0]),
    ([90.0, 100.0, 90.0], [0.0, 1.0, 2.0]),
    ([10.0, np.nan, 10.0], [0.0, 1.0, 2.0]),
    ([10.0, 100.0, 10.0], [0.0, 2.0, 1.0]),
    ([10.0, 100.0], [0.0, 1.0]),
    ([10.0, 100.0, 10.0], [0.0, 1.0]),
])
def test_eye_centre_refuses_a_closed_open_ended_or_garbled_scan(heights, phases):
    with pytest.raises(ValueError):
        measure.eye_centre(heights, phases)
