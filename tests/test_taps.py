import numpy as np
import pytest

from kosrin import taps

UI = 500e-12
STEP = 5e-12


def line(delays, bits=120, jitter=None, invert=()):
    """Four tap traces of one NRZ stream, tap k delayed by delays[k], 40 ps linear edges."""
    rng = np.random.default_rng(7)
    levels = rng.integers(0, 2, bits) * 2 - 1
    t = np.arange(0, (bits + 4) * UI, STEP)
    traces = []
    for k, delay in enumerate(delays):
        shift = delay + (jitter[k] if jitter is not None else 0.0)
        edges = np.arange(bits) * UI + shift
        v = np.interp(t, np.repeat(edges, 2) + np.tile([-20e-12, 20e-12], bits),
                      np.column_stack([np.roll(levels, 1), levels]).ravel())
        traces.append(-v if k in invert else v)
    return t, traces


def test_known_spacings():
    t, traces = line([0, 240e-12, 490e-12, 750e-12])
    means, jitter = taps.tap_timing(t, traces, 2e-9, 50e-9)
    assert means * 1e12 == pytest.approx([240, 250, 260], abs=0.5)
    assert jitter == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("order", [(230e-12, 270e-12), (270e-12, 230e-12)])
def test_unequal_pairs_in_both_orders(order):
    first, second = order
    t, traces = line([0, first, first + 250e-12, first + 250e-12 + second])
    means, _ = taps.tap_timing(t, traces, 2e-9, 50e-9)
    assert means[0] * 1e12 == pytest.approx(first * 1e12, abs=0.5)
    assert means[2] * 1e12 == pytest.approx(second * 1e12, abs=0.5)


def test_jitter_from_a_wandering_last_tap():
    t, traces = line([0, 250e-12, 500e-12, 750e-12])
    _, traces_late = line([0, 250e-12, 500e-12, 762e-12])
    mixed = np.where(t < 30e-9, traces[3], traces_late[3])
    _, jitter = taps.tap_timing(t, [traces[0], traces[1], traces[2], mixed], 2e-9, 50e-9)
    assert jitter * 1e12 == pytest.approx(12, abs=0.5)


def test_inverted_tap_fails():
    t, traces = line([0, 250e-12, 500e-12, 750e-12], invert=(2,))
    with pytest.raises(ValueError, match="other way"):
        taps.tap_timing(t, traces, 2e-9, 50e-9)


def test_swapped_taps_fail():
    t, traces = line([0, 250e-12, 500e-12, 750e-12])
    with pytest.raises(ValueError):
        taps.tap_timing(t, [traces[0], traces[2], traces[1], traces[3]], 2e-9, 50e-9)


def test_missing_and_short_inputs_fail():
    t, traces = line([0, 250e-12, 500e-12, 750e-12])
    with pytest.raises(ValueError, match="four taps"):
        taps.tap_timing(t, traces[:3], 2e-9, 50e-9)
    with pytest.raises(ValueError, match="at least"):
        taps.tap_timing(t, traces, 2e-9, 4e-9)
    flat = [traces[0], traces[1], np.zeros_like(t) + 0.1, traces[3]]
    with pytest.raises(ValueError):
        taps.tap_timing(t, flat, 2e-9, 50e-9)
    bad = [traces[0].copy(), traces[1], traces[2], traces[3]]
    bad[0][100] = np.nan
    with pytest.raises(ValueError):
        taps.tap_timing(t, bad, 2e-9, 50e-9)


def test_prbs_sources_hold_the_levels_and_edges():
    text, end = taps.prbs_sources(1.8, 500e-12, 10e-9)
    assert end == pytest.approx(10e-9 + taps.BITS * 500e-12)
    values = [float(word) for line in text.splitlines() if line.startswith("+") for word in line[1:].split() if word != ")"]
    levels = set(round(v, 4) for v in values[1::2])
    assert levels == {1.65, 1.45}
