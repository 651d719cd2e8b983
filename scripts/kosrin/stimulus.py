"""Bench transmitter and code sources for the lane decks."""

import numpy as np

# 30 ps from 20 to 80 % is a 50 ps linear ramp end to end
RAMP = 50e-12
SWING_OPEN = 0.4    # per side, open circuit: 800 mVppd into 100 ohm behind 50 ohm a side


def segments(*parts):
    """Join (start time, bit time, bits) parts into one list of (time, bit) bit starts."""
    starts = []
    for start, ui, bits in parts:
        starts += [(start + k * ui, int(bit)) for k, bit in enumerate(bits)]
    times = [time for time, _ in starts]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("transmitter parts overlap or are out of order")
    return starts


def pwl_points(starts, vcm, sign=+1):
    """Corner points of one side's open-circuit voltage; each change is a ramp centred on the bit boundary."""
    level = lambda bit: vcm + sign * SWING_OPEN * (1 if bit else -1)
    points = [(0.0, level(starts[0][1]))]
    previous = starts[0][1]
    for time, bit in starts[1:]:
        if bit != previous:
            points.append((time - RAMP / 2, level(previous)))
            points.append((time + RAMP / 2, level(bit)))
            previous = bit
    if points[1:] and points[1][0] <= 0:
        raise ValueError("the first transition must come after the ramp's half width")
    return points


def pwl_source(name, node, points):
    body = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points)
    words = body.split()
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def transmitter(starts, vcm):
    """Both sides of the bench transmitter: open-circuit sources, 50 ohm a side, 200 fF a pad."""
    return "\n".join([
        pwl_source("vtxp", "txp_open", pwl_points(starts, vcm, +1)),
        pwl_source("vtxn", "txn_open", pwl_points(starts, vcm, -1)),
        "rtxp txp_open txp 50",
        "rtxn txn_open txn 50",
        "ctxp txp 0 200f",
        "ctxn txn 0 200f",
    ])


def code_sources(vdd, band=None, fine=None, boost=None):
    lines = []
    for prefix, value, width in (("band", band, 4), ("fine", fine, 8), ("boost", boost, 3)):
        if value is None:
            continue
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{prefix} code {value} is out of range")
        for bit in range(width):
            level = vdd if value >> bit & 1 else 0
            lines.append(f"v{prefix}{bit} {prefix}{bit} 0 dc {level}")
    return "\n".join(lines)


def preamble(count):
    """The 1100 start-up pattern that both lane runs send."""
    return np.tile([1, 1, 0, 0], count // 4 + 1)[:count]
