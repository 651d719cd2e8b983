"""Resolution times and the MSM realignment margin of the sampler bench, from the files that benches/sampler.sp
writes."""

import os
import re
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

# The hold search's range and passes, as the bench sets them
HOLD_RANGE = (-0.15e-9, 0.15e-9)
HOLD_PASSES = 7
WAYS = ("down", "up", "slave_down", "slave_up")
HOLD_NAMES = tuple(f"{end}_{way}" for way in WAYS for end in ("low", "high"))

# how far from a rising crossing a change at the master's input is looked for, and where a held decision is read
CHANGE_WINDOW = 0.5e-9
HELD_READ = 0.8e-9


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


def change_after(t, v, edge, rising):
    """Time from edge to v's first zero crossing in the given direction within CHANGE_WINDOW either side."""
    found = crossings(t, v, rising)
    found = found[(found > edge - CHANGE_WINDOW) & (found < edge + CHANGE_WINDOW)]
    if not found.size:
        way = "rise" if rising else "fall"
        raise ValueError(f"no {way} through zero within {CHANGE_WINDOW * 1e9:g} ns of the edge at {edge:.4g} s")
    return float(found[0] - edge)


def read_bounds(path):
    """The hold search's last bounds from 'name = value' lines; any other line, or a name missing, is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no hold bounds at {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"(\w+) = ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", line.strip())
        if not found or found.group(1) not in HOLD_NAMES:
            raise ValueError(f"garbled line in {path}: '{line}'")
        values[found.group(1)] = float(found.group(2))
    if sorted(values) != sorted(HOLD_NAMES):
        raise ValueError(f"{path} holds {sorted(values)}, not the {len(HOLD_NAMES)} bounds")
    return values


def check_bounds(bounds):
    """The search must close on a step and stay off both ends of its range."""
    step = (HOLD_RANGE[1] - HOLD_RANGE[0]) / 2 ** HOLD_PASSES
    for way in WAYS:
        low, high = bounds[f"low_{way}"], bounds[f"high_{way}"]
        if not 0 < high - low < 1.01 * step:
            raise ValueError(f"the {way} hold search did not close: {low:.4g} to {high:.4g} s")
        if low <= HOLD_RANGE[0] + 1e-15 or high >= HOLD_RANGE[1] - 1e-15:
            raise ValueError(f"the {way} hold search ran to the end of its range")


def realign_margin(realign, hold, bounds):
    """Margins in ps of the MSM's two hand-overs, and their parts, each the smaller of a falling and a rising
    change.

    realign holds time, ck, master_in and slave_in from the run in which the first latch reopens on the
    opposite bit at every rising edge, so the master reopens on the opposite bit at every falling edge. The
    master's input falls after the second rising crossing and rises after the third, and the slave's input
    falls after the second falling crossing and rises after the third. hold holds time, ck, replica_in,
    replica_out, slave_replica_in and slave_replica_out from the replicas' run at edges they ignored: the
    master replica's input falls near the first rising crossing and rises near the second, the slave
    replica's near the first and second falling crossings. A hold time is that edge's zero crossing after
    its clock crossing, and a margin is the change less the hold.
    """
    check_bounds(bounds)
    t = np.asarray(realign["time"], dtype=float)
    rises = crossings(t, realign["ck"], rising=True)
    falls = crossings(t, realign["ck"], rising=False)
    if len(rises) < 3 or len(falls) < 3:
        raise ValueError(f"the realignment run has {len(rises)} rising and {len(falls)} falling clock edges, "
                         "needs 3 and 3")
    change = {"down": change_after(t, realign["master_in"], rises[1], rising=False),
              "up": change_after(t, realign["master_in"], rises[2], rising=True),
              "slave_down": change_after(t, realign["slave_in"], falls[1], rising=False),
              "slave_up": change_after(t, realign["slave_in"], falls[2], rising=True)}

    t = np.asarray(hold["time"], dtype=float)
    rises = crossings(t, hold["ck"], rising=True)
    falls = crossings(t, hold["ck"], rising=False)
    if len(rises) < 2 or len(falls) < 2:
        raise ValueError(f"the hold run has {len(rises)} rising and {len(falls)} falling clock edges, needs 2 and 2")
    replicas = {"down": ("replica", rises[0], 1), "up": ("replica", rises[1], -1),
                "slave_down": ("slave_replica", falls[0], 1), "slave_up": ("slave_replica", falls[1], -1)}
    holding = {}
    for way, (replica, edge, old) in replicas.items():
        if value_at(t, hold[f"{replica}_out"], edge + HELD_READ) * old <= 0:
            raise ValueError(f"the {replica.replace('_', ' ')} took the {way.replace('slave_', '')} edge that its "
                             "search found it ignores")
        holding[way] = change_after(t, hold[f"{replica}_in"], edge, rising=old < 0)

    margin = {way: change[way] - holding[way] for way in WAYS}
    figures = {}
    for way in WAYS:
        prefix = "slave" if way.startswith("slave") else "master"
        side = way.replace("slave_", "")
        figures[f"{prefix}_change_{side}_ps"] = 1e12 * change[way]
        figures[f"{prefix}_hold_{side}_ps"] = 1e12 * holding[way]
    figures["msm_realign_margin_ps"] = 1e12 * min(margin["down"], margin["up"])
    figures["slave_margin_ps"] = 1e12 * min(margin["slave_down"], margin["slave_up"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    trace = read_wrdata(folder / "resolve.txt", names=["ck", "rise_second", "fall_second", "fall_realigned"],
                        repeated_times=True)
    for name, value in measure(trace).items():
        print(f"{name} = {value:.4f}")

    # A mismatch sample skips the realignment runs, which the deck records in its own file.
    skipped = folder / "realign_skipped.txt"
    if skipped.is_file() and not (folder / "realign.txt").exists():
        record = re.fullmatch(r"nominal_run = ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", skipped.read_text().strip())
        if not record or float(record.group(1)) != 0:
            raise ValueError(f"{skipped} does not record a mismatch sample")
        return 0

    # Margins that can't be measured are left out, so their rows fail as unmeasured while the resolution
    # figures above still stand. A latch that can't hold (the planted regeneration fault) must still fail the
    # resolution row with a figure.
    try:
        realign = read_wrdata(folder / "realign.txt", names=["ck", "master_in", "slave_in"], repeated_times=True)
        hold = read_wrdata(folder / "hold.txt", repeated_times=True,
                           names=["ck", "replica_in", "replica_out", "slave_replica_in", "slave_replica_out"])
        margins = realign_margin(realign, hold, read_bounds(folder / "hold_bounds.txt"))
    except (ValueError, FileNotFoundError) as error:
        print(f"note: the hand-over margins were not measured: {error}")
        return 0
    for name, value in margins.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
