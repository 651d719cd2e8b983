import numpy as np
import pytest

from kosrin.clock_path import clock_figures, frequency, rising_edges

VDD = 1.8
STEP = 5e-12
T = np.arange(0, 40e-9, STEP)
START, STOP = 16e-9, 40e-9 - STEP


def ring(hz):
    return 0.35 * np.sin(2 * np.pi * hz * T)


def divided(hz, high=VDD):
    return np.where(np.sin(2 * np.pi * hz * T + 0.3) >= 0, high, 0.0)


def test_ring_at_800_mhz_over_400_mhz_clock_is_two():
    figures = clock_figures(T, ring(800e6), divided(400e6), VDD, START, STOP)
    assert figures["ring_mhz"] == pytest.approx(800, rel=1e-4)
    assert figures["clk250_mhz"] == pytest.approx(400, rel=1e-3)
    assert figures["divide_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["clk250_swing_v"] == pytest.approx(1.0)


def test_divide_by_four_reads_four():
    figures = clock_figures(T, ring(800e6), divided(200e6), VDD, 2e-9, STOP)
    assert figures["divide_ratio"] == pytest.approx(4.0, abs=2e-3)


def test_divide_by_four_in_the_bench_window_fails():
    with pytest.raises(ValueError, match="clk250 has 5 rising edges"):
        clock_figures(T, ring(800e6), divided(200e6), VDD, START, STOP)


def test_swapped_inputs_do_not_read_two():
    figures = clock_figures(T, divided(400e6) - VDD / 2, ring(800e6) + VDD / 2, VDD, START, STOP)
    assert figures["divide_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_half_swing_clock_is_reported():
    figures = clock_figures(T, ring(800e6), divided(400e6, high=0.9), VDD, START, STOP)
    assert figures["clk250_swing_v"] == pytest.approx(0.5)


def test_stopped_clk250_fails():
    with pytest.raises(ValueError, match="clk250 has 0 rising edges"):
        clock_figures(T, ring(800e6), np.full(T.size, VDD), VDD, START, STOP)


def test_clk250_that_stops_early_fails():
    clock = np.where(T < 20e-9, divided(400e6), 0.0)
    with pytest.raises(ValueError, match="clk250 has"):
        clock_figures(T, ring(800e6), clock, VDD, START, STOP)


def test_clock_below_mid_supply_fails():
    with pytest.raises(ValueError, match="clk250"):
        clock_figures(T, ring(800e6), divided(400e6, high=0.8), VDD, START, STOP)


def test_stopped_ring_fails():
    with pytest.raises(ValueError, match="ring"):
        clock_figures(T, np.zeros(T.size), divided(400e6), VDD, START, STOP)


def test_window_outside_data_fails():
    with pytest.raises(ValueError, match="outside"):
        clock_figures(T, ring(800e6), divided(400e6), VDD, START, 45e-9)


def test_too_short_trace_fails():
    with pytest.raises(ValueError):
        rising_edges(T[:1], ring(800e6)[:1], 0.0, 0.0, 1e-9, "clk250")


def test_garbled_samples_fail():
    clock = divided(400e6)
    clock[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        clock_figures(T, ring(800e6), clock, VDD, START, STOP)


def test_frequency_of_known_edges():
    assert frequency(np.array([0.0, 2.5e-9, 5e-9, 7.5e-9])) == pytest.approx(400e6)
