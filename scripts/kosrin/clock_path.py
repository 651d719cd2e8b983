"""Clock path of rx_slice at the ring's top code: ring and clk250 frequencies, skew and duty cycle at the taps."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, spice, stimulus, waves

ROOT = spice.ROOT

CODES = dict(band=15, fine=255, boost=3)
RELEASE = 8e-9          # start falls once vbp and the tails have settled, as in the lane
SETTLED = RELEASE + 8e-9
STOP = 40e-9
MAX_STEP = "20p"       # reads the ring 0.4 % slower than 10 ps and moves skew and duty by under 0.1 ps
MIN_EDGES = 6           # rising edges in the window, for the ring and for clk250 alike
TAPS = range(4)
CLOCKS = [f"v(xslice.ck{tap}{side})" for tap in TAPS for side in "pn"]
SAVE = [*CLOCKS, "v(clk250)"]
SKEW_MARGIN = 1e-9      # the skew and duty window ends early, so the last edge of every tap is in the trace


def edges(t, v, level, direction, t_start, t_stop, name):
    """Crossings of level inside [t_start, t_stop], rising (+1) or falling (-1); too few of them is an error."""
    t, v = waves.check_trace(t, v, v_name=name)
    t_start, t_stop = measure._window(t, t_start, t_stop)
    found = measure.crossings(t, v, level, direction)
    found = found[(found >= t_start) & (found <= t_stop)]
    if found.size < MIN_EDGES:
        raise ValueError(f"{name} has {found.size} {'rising' if direction > 0 else 'falling'} edges between "
                         f"{t_start:.6g} and {t_stop:.6g}, at least {MIN_EDGES} are needed")
    return found


def rising_edges(t, v, level, t_start, t_stop, name):
    return edges(t, v, level, +1, t_start, t_stop, name)


def frequency(edges):
    """Mean frequency from the first to the last of a run of rising edges."""
    return (edges.size - 1) / (edges[-1] - edges[0])


def clock_figures(t, clock, clk250, vdd, t_start, t_stop):
    """Ring and clk250 frequencies over one window, their ratio and clk250's swing against vdd."""
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be a positive number, got {vdd!r}")
    ring_hz = frequency(rising_edges(t, clock, 0.0, t_start, t_stop, "the ring's clock"))
    divided_hz = frequency(rising_edges(t, clk250, vdd / 2, t_start, t_stop, "clk250"))

    inside = (t >= t_start) & (t <= t_stop)
    swing = float(np.max(clk250[inside]) - np.min(clk250[inside]))
    return dict(ring_mhz=ring_hz / 1e6, clk250_mhz=divided_hz / 1e6, divide_ratio=ring_hz / divided_hz,
                clk250_swing_v=swing / vdd)


def tap_edges(t, clock, direction, t_start, t_stop, name):
    """Crossings of one tap's differential clock through zero inside the window."""
    return edges(t, clock, 0.0, direction, t_start, t_stop, name)


def _four_taps(clocks):
    if sorted(clocks) != list(TAPS):
        raise ValueError(f"clocks of taps {sorted(clocks)} given, taps {list(TAPS)} are needed")
    return [clocks[tap] for tap in TAPS]


def arrivals(t, clocks, direction, t_start, t_stop):
    """Crossing times of the four taps' clocks, one row a tap, one column an edge of tap 0 in the window.

    Each crossing of tap 0 is matched with the nearest crossing of the same sign on every other tap, which
    must lie within a quarter of tap 0's mean period.
    """
    traces = _four_taps(clocks)
    reference = tap_edges(t, traces[0], direction, t_start, t_stop, "tap 0's clock")
    quarter = np.mean(np.diff(reference)) / 4
    rows = [reference]
    for tap in list(TAPS)[1:]:
        found = measure.crossings(*waves.check_trace(t, traces[tap], v_name=f"tap {tap}'s clock"), 0.0, direction)
        if found.size == 0:
            raise ValueError(f"tap {tap}'s clock never crosses")
        nearest = found[np.argmin(np.abs(found[None, :] - reference[:, None]), axis=1)]
        far = np.abs(nearest - reference) > quarter
        if np.any(far):
            raise ValueError(f"tap {tap}'s clock has no edge near tap 0's at {reference[far][0]:.6g} s")
        rows.append(nearest)
    return np.vstack(rows)


def tap_skew(t, clocks, t_start, t_stop):
    """Worst spread of the four taps' clock crossings over every edge in the window, rising and falling, in s."""
    return max(float(np.max(np.ptp(arrivals(t, clocks, direction, t_start, t_stop), axis=0)))
               for direction in (+1, -1))


def tap_lags(t, clocks, t_start, t_stop):
    """Mean arrival of each tap's clock after tap 0's, over rising and falling edges, in s."""
    both = np.hstack([arrivals(t, clocks, direction, t_start, t_stop) for direction in (+1, -1)])
    return np.mean(both - both[0], axis=1)


def duty_error(t, clock, t_start, t_stop, name="the clock"):
    """High time less half the period, for every cycle that starts at a rising crossing in the window, in s.

    The cycle with the largest deviation of either sign is returned with its sign.
    """
    rising = tap_edges(t, clock, +1, t_start, t_stop, name)
    falling = tap_edges(t, clock, -1, t_start, t_stop, name)
    errors = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise ValueError(f"{name} has {inside.size} falling edges in the cycle from {start:.6g} s")
        errors.append(inside[0] - start - (end - start) / 2)
    errors = np.array(errors)
    return float(errors[np.argmax(np.abs(errors))])


def worst_duty_error(t, clocks, t_start, t_stop):
    """(tap, signed error in s) of the tap whose clock is furthest from half high."""
    errors = [duty_error(t, clock, t_start, t_stop, f"tap {tap}'s clock")
              for tap, clock in zip(TAPS, _four_taps(clocks))]
    tap = int(np.argmax(np.abs(errors)))
    return tap, errors[tap]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves_path = folder / "clock_path.txt"
    deck = spice.fill(ROOT / "benches" / "clock_path.sp", header=os.environ["SIGNOFF_HEADER"],
                      netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd, vcm=vdd * 2 / 3,
                      codes=stimulus.code_sources(vdd, **CODES), release=f"{RELEASE:.4e}", save=" ".join(SAVE),
                      step="2p", stop=spice.stop_time(STOP), maxstep=MAX_STEP, waves=waves_path)
    spice.run(deck, folder, "clock_path", minutes=10)
    data = waves.read_wrdata(waves_path, SAVE, repeated_times=True)

    time = data["time"]
    clocks = {tap: data[f"v(xslice.ck{tap}p)"] - data[f"v(xslice.ck{tap}n)"] for tap in TAPS}
    figures = clock_figures(time, clocks[0], data["v(clk250)"], vdd, SETTLED, STOP)
    skew = tap_skew(time, clocks, SETTLED, STOP - SKEW_MARGIN)
    lags = tap_lags(time, clocks, SETTLED, STOP - SKEW_MARGIN)
    duty_tap, duty = worst_duty_error(time, clocks, SETTLED, STOP - SKEW_MARGIN)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"clock_path: ngspice took {used.ru_utime + used.ru_stime:.1f} CPU s", file=sys.stderr)
    print(f"ring_mhz = {figures['ring_mhz']:.2f}")
    print(f"clk250_mhz = {figures['clk250_mhz']:.2f}")
    print(f"divide_ratio = {figures['divide_ratio']:.4f}")
    print(f"clk250_swing_v = {figures['clk250_swing_v']:.3f}")
    print(f"tap_skew_ps = {skew * 1e12:.2f}")
    for tap in list(TAPS)[1:]:
        print(f"tap{tap}_lag_ps = {lags[tap] * 1e12:.2f}")
    print(f"duty_error_ps = {abs(duty) * 1e12:.2f}")
    print(f"duty_high_ps = {duty * 1e12:.2f}")
    print(f"duty_tap = {duty_tap}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, FileNotFoundError, spice.SimulationError) as error:
        print(f"clock_path failed: {error}", file=sys.stderr)
        sys.exit(2)
