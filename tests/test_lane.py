import numpy as np
import pytest

from kosrin import lane, measure, stimulus


def word_waves(words, vdd=1.8, period=4e-9, step=20e-12):
    """clk250 and the data and edge outputs, words changing on clk250's falling edge."""
    t = np.arange(0, period * (len(words) + 1), step)
    phase = (t % period) / period
    data = {"time": t, "v(clk250)": np.where(phase < 0.5, 0.0, vdd)}
    index = np.minimum(t // period, len(words) - 1).astype(int)
    for k in range(8):
        data[f"v(data{k})"] = np.array([words[i][0][k] for i in index]) * vdd
        data[f"v(edge{k})"] = np.array([words[i][1][k] for i in index]) * vdd
    return data


def test_receive_reads_words_in_time_order():
    rng = np.random.default_rng(5)
    words = [(rng.integers(0, 2, 8), rng.integers(0, 2, 8)) for _ in range(12)]
    bits, edges = lane.receive(word_waves(words), 1e-9, 1.8)
    # the rising edge of cycle n reads the word launched on its falling edge
    expected = np.concatenate([words[n][0] for n in range(12)])
    assert len(bits) == 104
    bits, edges = bits[:96], edges[:96]
    assert np.array_equal(bits, expected[:len(bits)])
    assert np.array_equal(edges, np.concatenate([words[n][1] for n in range(12)])[:len(edges)])


def test_receive_without_clock_raises():
    words = [(np.zeros(8, int), np.zeros(8, int))] * 12
    data = word_waves(words)
    data["v(clk250)"] = np.zeros_like(data["time"])
    with pytest.raises(lane.LaneError, match="not running"):
        lane.receive(data, 1e-9, 1.8)


def test_transmitter_ramps_sit_on_bit_boundaries():
    starts = stimulus.segments((1e-9, 0.5e-9, [0, 1, 1, 0, 1]))
    points = stimulus.pwl_points(starts, 1.2, +1)
    t = np.array([p[0] for p in points] + [4e-9])
    v = np.array([p[1] for p in points] + [points[-1][1]])
    rising = measure.crossings(t, v - 1.2, 0.0, +1)
    falling = measure.crossings(t, v - 1.2, 0.0, -1)
    assert rising == pytest.approx([1.5e-9, 3.0e-9], abs=1e-15)
    assert falling == pytest.approx([2.5e-9], abs=1e-15)
    assert max(v) == pytest.approx(1.6) and min(v) == pytest.approx(0.8)


def test_transmitter_sides_are_opposite():
    starts = stimulus.segments((1e-9, 0.5e-9, [0, 1, 0]))
    plus = stimulus.pwl_points(starts, 1.2, +1)
    minus = stimulus.pwl_points(starts, 1.2, -1)
    assert all(p[1] - 1.2 == pytest.approx(1.2 - m[1]) for p, m in zip(plus, minus))


def test_overlapping_parts_raise():
    with pytest.raises(ValueError, match="overlap"):
        stimulus.segments((0.0, 0.5e-9, [1, 0, 1, 0]), (1e-9, 0.5e-9, [1]))


def test_code_out_of_range_raises():
    with pytest.raises(ValueError, match="band code 16"):
        stimulus.code_sources(1.8, band=16)
    assert "vfine7 fine7 0 dc 1.8" in stimulus.code_sources(1.8, fine=128)
    assert "vfine0 fine0 0 dc 0" in stimulus.code_sources(1.8, fine=128)
