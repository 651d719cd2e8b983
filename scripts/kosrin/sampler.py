"""Resolution times of the sampler bench, from the waveforms that benches/sampler.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from kosrin.waves import check_trace, read_wrdata

# The bench's input flips sign every clock period, starting positive at the first rising edge, so the MS
# decision at rising edge k has the sign (-1)**k and the MSM decision at falling edge k the sign -(-1)**k.
EDGES_MEASURED = (1, 2)
PERIOD_FRACTION = 0.95
LEVEL = 0.8

# A latch output swings 0.6 Vppd. One that holds under half of it has not made a decision.
MIN_SWING = 0.15


def crossings(t, v, rising):
    """Times where v crosses zero upwards (rising) or downwards, by linear interpolation."""
    t, v = check_trace(t, v)
    if rising:
        found = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        found = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    return t[found] - v[found] * (t[found + 1] - t[found]) / (v[found + 1] - v[found])


def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:.4g} s lies outside the trace ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def resolve_time(t, v, edge, window, sign):
    """Time from edge until v reaches LEVEL of the value it holds at the end of the window.

    The decision must have the expected sign and at least MIN_SWING at the end of the window. A wrong or
    missing decision reads as the whole window, so that a latch that never resolves fails its row rather
    than stopping the bench.
    """
    t, v = check_trace(t, v)
    settled = value_at(t, v, edge + window)
    if settled * sign < MIN_SWING:
        return window
    target = LEVEL * settled
    inside = (t >= edge) & (t <= edge + window)
    times, values = t[inside], v[inside]
    beyond = values * sign >= target * sign
    if beyond[0]:
        raise ValueError(f"output already at its decision at the edge ({edge:.4g} s): the input did not alternate")
    first = int(np.argmax(beyond))
    before, after = first - 1, first
    fraction = (target - values[before]) / (values[after] - values[before])
    return float(times[before] + fraction * (times[after] - times[before]) - edge)


def measure(trace):
    """Figures in ns from a dict with time, ck, rise_second, fall_second and fall_realigned."""
    t = np.asarray(trace["time"], dtype=float)
    ck = trace["ck"]
    rises = crossings(t, ck, rising=True)
    falls = crossings(t, ck, rising=False)
    if len(rises) < 4 or len(falls) < 3:
        raise ValueError(f"clock has {len(rises)} rising and {len(falls)} falling edges, needs 4 and 3")
    period = float(np.mean(np.diff(rises)))

    # second latch of each sampler, the worse of two opposite decisions
    rise_times, fall_times = [], []
    for k in EDGES_MEASURED:
        sign = (-1) ** k
        rise_times.append(resolve_time(t, trace["rise_second"], rises[k], PERIOD_FRACTION * period, sign))
        fall_times.append(resolve_time(t, trace["fall_second"], falls[k], PERIOD_FRACTION * period, -sign))

    # The realigned MSM output moves only after the next rising edge, so it must read half a period plus a
    # latch delay.
    edge = falls[EDGES_MEASURED[0]]
    following = rises[rises > edge][0]
    sign = -((-1) ** EDGES_MEASURED[0])
    realigned = resolve_time(t, trace["fall_realigned"], edge, following - edge + PERIOD_FRACTION * period, sign)

    return {
        "resolve_rise_ns": 1e9 * max(rise_times),
        "resolve_fall_ns": 1e9 * max(fall_times),
        "realigned_fall_ns": 1e9 * realigned,
        "realigned_excess_ns": 1e9 * (realigned - (following - edge)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    trace = read_wrdata(folder / "resolve.txt", names=["ck", "rise_second", "fall_second", "fall_realigned"],
                        repeated_times=True)
    for name, value in measure(trace).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
