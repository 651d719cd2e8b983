import math

import numpy as np
import pytest

from kosrin import sampler

SWING = 0.3
RISES = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
FALLS = np.array([2.0, 4.0, 6.0]) * 1e-9


def settle(t, edges, signs, taus):
    """Each decision swings from the last one towards its own sign with its own time constant."""
    v = np.full_like(t, signs[0] * SWING)
    for k in range(1, len(edges)):
        after = t >= edges[k]
        start = signs[k - 1] * SWING
        end = signs[k] * SWING
        v[after] = end + (start - end) * np.exp(-(t[after] - edges[k]) / taus[k])
    return v


def trace(rise_taus=(50e-12,) * 4, fall_taus=(80e-12,) * 3, realigned_tau=30e-12):
    t = np.arange(0, 8.001e-9, 1e-12)
    ck = 0.3 * np.sin(2 * np.pi * (t - 1e-9) / 2e-9)
    rise_signs = [(-1) ** k for k in range(4)]
    fall_signs = [-((-1) ** k) for k in range(3)]
    realigned_edges = np.array([0.0, 5e-9, 7e-9])
    return {
        "time": t,
        "ck": ck,
        "rise_second": settle(t, RISES, rise_signs, rise_taus),
        "fall_second": settle(t, FALLS, fall_signs, fall_taus),
        "fall_realigned": settle(t, realigned_edges, fall_signs, (realigned_tau,) * 3),
    }


def to_ns(tau):
    # a swing from -A towards +A passes 0.8 A after tau * ln 10
    return 1e9 * tau * math.log(10)


def test_known_answer():
    figures = sampler.measure(trace())
    assert figures["resolve_rise_ns"] == pytest.approx(to_ns(50e-12), abs=0.003)
    assert figures["resolve_fall_ns"] == pytest.approx(to_ns(80e-12), abs=0.003)
    assert figures["realigned_fall_ns"] == pytest.approx(1.0 + to_ns(30e-12), abs=0.003)
    assert figures["realigned_excess_ns"] == pytest.approx(to_ns(30e-12), abs=0.003)


@pytest.mark.parametrize("slow", [1, 2])
def test_worst_of_two_decisions(slow):
    rise_taus = [50e-12] * 4
    fall_taus = [50e-12] * 3
    rise_taus[slow] = 120e-12
    fall_taus[slow] = 90e-12
    figures = sampler.measure(trace(rise_taus, fall_taus))
    assert figures["resolve_rise_ns"] == pytest.approx(to_ns(120e-12), abs=0.003)
    assert figures["resolve_fall_ns"] == pytest.approx(to_ns(90e-12), abs=0.003)


def test_edges_are_not_swapped():
    swapped = trace()
    swapped["rise_second"], swapped["fall_second"] = swapped["fall_second"], swapped["rise_second"]
    figures = sampler.measure(swapped)
    assert figures["resolve_rise_ns"] > 1.0
    assert figures["resolve_fall_ns"] > 1.0


def test_wrong_decision_reads_whole_window():
    flipped = trace()
    flipped["rise_second"] = -flipped["rise_second"]
    figures = sampler.measure(flipped)
    assert figures["resolve_rise_ns"] == pytest.approx(0.95 * 2.0)
    assert figures["resolve_fall_ns"] == pytest.approx(to_ns(80e-12), abs=0.003)


def test_output_that_never_moves_fails():
    stuck = trace()
    stuck["rise_second"] = np.full_like(stuck["time"], -SWING)
    with pytest.raises(ValueError, match="did not alternate"):
        sampler.measure(stuck)


def test_too_few_clock_edges_fail():
    short = {name: values[:2500] for name, values in trace().items()}
    with pytest.raises(ValueError, match="edges"):
        sampler.measure(short)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        sampler.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "resolve.txt").write_text(
        " time ck rise_second fall_second fall_realigned\n"
        " 0.0 0.1 0.2 0.3 0.4\n"
        " 1e-12 0.1 oops 0.3 0.4\n"
    )
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match="not a number"):
        sampler.main()


def test_decision_without_swing_reads_whole_window():
    weak = trace()
    weak["fall_second"] = 0.3 * weak["fall_second"]
    figures = sampler.measure(weak)
    assert figures["resolve_fall_ns"] == pytest.approx(0.95 * 2.0)
    assert figures["resolve_rise_ns"] == pytest.approx(to_ns(50e-12), abs=0.003)
