import numpy as np
import pytest

from kosrin.clock_path import (clock_figures, duty_error, frequency, rising_edges, tap_lags, tap_skew,
                               worst_duty_error)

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


# skew and duty cycle at the taps

PERIOD = 1.4e-9
RAMP = 40e-12


def tap_clock(delay=0.0, high=PERIOD / 2, fall_extra=0.0, stop=T[-1]):
    """Differential clock of 0.3 V a side with linear 40 ps edges, crossing zero exactly at its edges."""
    times, levels = [0.0], [-0.3]
    rise = 0.3e-9 + delay
    while rise + PERIOD < stop:
        fall = rise + high + fall_extra
        times += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        levels += [-0.3, 0.3, 0.3, -0.3]
        rise += PERIOD
    return np.interp(T, times, levels)


def four(delays, **options):
    return {tap: tap_clock(delay, **options) for tap, delay in enumerate(delays)}


def test_known_skew_over_four_taps():
    clocks = four([0, 2e-12, 5e-12, 9e-12])
    assert tap_skew(T, clocks, START, STOP) == pytest.approx(9e-12, abs=0.05e-12)
    assert tap_lags(T, clocks, START, STOP) == pytest.approx([0, 2e-12, 5e-12, 9e-12], abs=0.05e-12)


def test_skew_with_tap_0_last():
    clocks = four([9e-12, 5e-12, 2e-12, 0])
    assert tap_skew(T, clocks, START, STOP) == pytest.approx(9e-12, abs=0.05e-12)
    assert tap_lags(T, clocks, START, STOP)[3] == pytest.approx(-9e-12, abs=0.05e-12)


def test_worst_edge_is_taken_in_both_orders():
    late_fall = {tap: tap_clock(delay, fall_extra=extra)
                 for tap, (delay, extra) in enumerate([(0, 0), (2e-12, 0), (3e-12, 9e-12), (4e-12, 0)])}
    assert tap_skew(T, late_fall, START, STOP) == pytest.approx(12e-12, abs=0.05e-12)
    late_rise = {tap: tap_clock(delay, fall_extra=extra)
                 for tap, (delay, extra) in enumerate([(0, 0), (2e-12, 0), (12e-12, -9e-12), (4e-12, 0)])}
    assert tap_skew(T, late_rise, START, STOP) == pytest.approx(12e-12, abs=0.05e-12)


def test_missing_tap_fails():
    clocks = four([0, 2e-12, 5e-12, 9e-12])
    del clocks[2]
    with pytest.raises(ValueError, match="taps"):
        tap_skew(T, clocks, START, STOP)
    with pytest.raises(ValueError, match="taps"):
        worst_duty_error(T, clocks, START, STOP)


def test_truncated_tap_fails():
    clocks = four([0, 2e-12, 5e-12, 9e-12])
    clocks[3] = clocks[3][:-100]
    with pytest.raises(ValueError, match="samples"):
        tap_skew(T, clocks, START, STOP)


def test_tap_that_stops_fails():
    clocks = four([0, 2e-12, 5e-12, 9e-12])
    clocks[1] = np.where(T < 30e-9, clocks[1], -0.3)
    with pytest.raises(ValueError, match="tap 1's clock has no edge near"):
        tap_skew(T, clocks, START, STOP)


def test_tap_half_a_period_late_fails():
    clocks = four([0, 0, PERIOD / 2, 0])
    with pytest.raises(ValueError, match="tap 2"):
        tap_skew(T, clocks, START, STOP)


def test_known_duty_error_and_its_sign():
    long_high = tap_clock(high=PERIOD / 2 + 30e-12)
    assert duty_error(T, long_high, START, STOP) == pytest.approx(30e-12, abs=0.05e-12)
    assert duty_error(T, -long_high, START, STOP) == pytest.approx(-30e-12, abs=0.05e-12)
    assert duty_error(T, tap_clock(), START, STOP) == pytest.approx(0, abs=0.05e-12)


def test_worst_duty_over_taps_in_both_orders():
    errors = [10e-12, -40e-12, 25e-12, 0]
    clocks = {tap: tap_clock(high=PERIOD / 2 + error) for tap, error in enumerate(errors)}
    tap, error = worst_duty_error(T, clocks, START, STOP)
    assert (tap, error) == (1, pytest.approx(-40e-12, abs=0.05e-12))
    clocks = {tap: tap_clock(high=PERIOD / 2 + error) for tap, error in enumerate(errors[::-1])}
    tap, error = worst_duty_error(T, clocks, START, STOP)
    assert (tap, error) == (2, pytest.approx(-40e-12, abs=0.05e-12))


def test_one_long_cycle_sets_the_duty_error():
    clock = tap_clock()
    clock[(T > 30e-9) & (T < 30.8e-9)] = 0.3
    assert duty_error(T, clock, START, STOP) > 50e-12


def test_duty_of_a_stopped_clock_fails():
    with pytest.raises(ValueError, match="rising edges"):
        duty_error(T, np.full(T.size, 0.3), START, STOP)


def test_duty_of_garbled_clock_fails():
    clock = tap_clock()
    clock[200] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        duty_error(T, clock, START, STOP)
