"""Lane figures from transient waveforms."""

import numbers

import numpy as np

from .waves import check_trace

MIN_OVERLAP_BITS = 32
MIN_EYE_BITS = 16
MIN_ALIGN_AGREEMENT = 0.8
MIN_CROSSINGS = 8
MIN_VOTES = 16
MAX_INVALID_FRACTION = 0.10


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return value


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ValueError(f"{name} must be an integer of at least {least}, got {value!r}")
    return int(value)


def _bit_array(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional sequence of bits")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int64)


def _window(t, t_start, t_stop):
    t_start = float(t_start)
    t_stop = float(t_stop)
    if not t_stop > t_start:
        raise ValueError(f"window stop {t_stop!r} is not after its start {t_start!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} is outside the data's span "
            f"{t[0]:.6g} to {t[-1]:.6g}"
        )
    return t_start, t_stop


def _fold(times, ui):
    """Times modulo ui, in UI, centred on their circular mean."""
    angle = 2 * np.pi * np.mod(times / ui, 1.0)
    centre = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    return np.mod(times / ui - centre + 0.5, 1.0) - 0.5


def _window_crossings(t, v, ui, t_start, t_stop):
    t, v = check_trace(t, v)
    ui = _positive(ui, "ui")
    t_start, t_stop = _window(t, t_start, t_stop)

    found = crossings(t, v)
    found = found[(found >= t_start) & (found <= t_stop)]
    if found.size < MIN_CROSSINGS:
        raise ValueError(
            f"only {found.size} crossings between {t_start:.6g} and {t_stop:.6g}, "
            f"at least {MIN_CROSSINGS} are needed"
        )
    return found, ui


def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level, by linear interpolation between samples.

    direction +1 keeps rising crossings, -1 falling ones and 0 both.  A
    sample exactly at the level counts as above it.
    """
    t, v = check_trace(t, v)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction!r}")

    offset = v - float(level)
    above = offset >= 0
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == 1:
        chosen = rising
    elif direction == -1:
        chosen = falling
    else:
        chosen = rising | falling

    i = np.flatnonzero(chosen)
    fraction = offset[i] / (offset[i] - offset[i + 1])
    return t[i] + fraction * (t[i + 1] - t[i])


def period(t, v, cycles, t_start):
    """Mean period over a number of cycles, from rising crossings of 0 after t_start."""
    cycles = _count(cycles, "cycles", 1)
    rising = crossings(t, v, 0.0, +1)
    rising = rising[rising >= float(t_start)]
    if rising.size < cycles + 1:
        raise ValueError(
            f"{rising.size} rising crossings after {float(t_start):.6g}, "
            f"{cycles + 1} are needed for {cycles} cycles"
        )
    return float((rising[cycles] - rising[0]) / cycles)


def align_bits(sent, received, max_shift):
    """Find the shift s in [0, max_shift] with received[k] matched to sent[k + s].

    Returns (shift, errors, compared) for the shift with the lowest error
    ratio, the smallest shift on a tie.  An inverted stream is not a match.
    """
    sent = _bit_array(sent, "sent bits")
    received = _bit_array(received, "received bits")
    max_shift = _count(max_shift, "max_shift", 0)

    shortest = min(received.size, sent.size - max_shift)
    if shortest < MIN_OVERLAP_BITS:
        raise ValueError(
            f"{len(sent)} sent and {len(received)} received bits overlap by {shortest} "
            f"at shift {max_shift}, at least {MIN_OVERLAP_BITS} are needed"
        )

    best = None
    for shift in range(max_shift + 1):
        compared = min(received.size, sent.size - shift)
        errors = int(np.count_nonzero(received[:compared] != sent[shift:shift + compared]))
        if best is None or errors * best[2] < best[1] * compared:
            best = (shift, errors, compared)
    return best


def eye_height(t, v, bits, t_first, ui, phases=64):
    """Vertical eye opening at the best of phases sampling phases.

    Bit k occupies [t_first + k*ui, t_first + (k+1)*ui).  Only bits lying
    wholly inside the data are used.  Returns (height, phase) with phase
    in [0, 1); the height is negative when the eye is closed.
    """
    t, v = check_trace(t, v)
    bits = _bit_array(bits, "bits")
    ui = _positive(ui, "ui")
    phases = _count(phases, "phases", 1)
    t_first = float(t_first)

    k = np.arange(bits.size)
    inside = (t_first + k * ui >= t[0]) & (t_first + (k + 1) * ui <= t[-1])
    k = k[inside]
    if k.size < MIN_EYE_BITS:
        raise ValueError(f"{k.size} bits lie inside the data, at least {MIN_EYE_BITS} are needed")
    ones = bits[k] == 1
    if ones.all() or not ones.any():
        raise ValueError("the bits inside the data need both ones and zeros")

    phase_grid = np.arange(phases) / phases
    samples = np.interp(t_first + (k[None, :] + phase_grid[:, None]) * ui, t, v)
    heights = samples[:, ones].min(axis=1) - samples[:, ~ones].max(axis=1)

    best = int(np.argmax(heights))
    return float(heights[best]), float(phase_grid[best])


def align_waveform(t, v, bits, ui, t_lo, t_hi, step):
    """The t_first in [t_lo, t_hi] whose bit centres best agree in sign with bits.

    Candidates are spaced by step.  Of the candidates with the best
    agreement, the middle of the longest run is returned, so a clean eye
    gives the offset that centres its bits.
    """
    t, v = check_trace(t, v)
    bits = _bit_array(bits, "bits")
    ui = _positive(ui, "ui")
    step = _positive(step, "step")
    t_lo = float(t_lo)
    t_hi = float(t_hi)
    if t_hi < t_lo:
        raise ValueError(f"search end {t_hi!r} is before its start {t_lo!r}")
    if (t_hi - t_lo) / step > 100000:
        raise ValueError("search range holds more than 100000 steps")

    candidates = t_lo + step * np.arange(int(np.floor((t_hi - t_lo) / step + 1e-9)) + 1)
    signs = 2 * bits - 1
    agreement = np.empty(candidates.size)
    for i, t_first in enumerate(candidates):
        centres = t_first + (np.arange(bits.size) + 0.5) * ui
        inside = (centres >= t[0]) & (centres <= t[-1])
        if np.count_nonzero(inside) < MIN_EYE_BITS:
            raise ValueError(
                f"at t_first {t_first:.6g} only {np.count_nonzero(inside)} bit centres "
                f"lie inside the data, at least {MIN_EYE_BITS} are needed"
            )
        sampled = np.sign(np.interp(centres[inside], t, v))
        agreement[i] = np.mean(sampled == signs[inside])

    top = agreement.max()
    if top < MIN_ALIGN_AGREEMENT:
        raise ValueError(
            f"best agreement with the bits is {top:.1%}, under {MIN_ALIGN_AGREEMENT:.0%}; "
            "the waveform does not carry these bits in this range"
        )

    # longest run at the top
    at_top = agreement >= top - 1e-12
    edges = np.diff(np.concatenate(([0], at_top.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    longest = int(np.argmax(stops - starts))
    return float((candidates[starts[longest]] + candidates[stops[longest]]) / 2)


def eye_width(t, v, bits, t_first, ui, resolution=1e-3):
    """Horizontal eye opening in UI: the widest span of sampling phases at which every bit reads right.

    Bit k occupies [t_first + k*ui, t_first + (k+1)*ui) and is sampled at t_first + (k + phase)*ui for
    phases from -0.5 to 1.5, so an eye that straddles the bit boundary is still found.  The eye counts as
    closed (0) unless the waveform crosses exactly once within half a UI of every sent transition and not
    at all near a boundary with no transition, since a grid of phases can step over a narrow glitch.
    Only bits whose phases all lie inside the data are used.
    """
    t, v = check_trace(t, v)
    bits = _bit_array(bits, "bits")
    ui = _positive(ui, "ui")
    resolution = _positive(resolution, "resolution")
    t_first = float(t_first)

    k = np.arange(bits.size)
    inside = (t_first + (k - 0.5) * ui >= t[0]) & (t_first + (k + 1.5) * ui <= t[-1])
    k = k[inside]
    if k.size < MIN_EYE_BITS:
        raise ValueError(f"{k.size} bits lie inside the data, at least {MIN_EYE_BITS} are needed")
    if np.any(np.diff(k) != 1):
        raise ValueError("the bits inside the data are not consecutive")
    if bits[k].all() or not bits[k].any():
        raise ValueError("the bits inside the data need both ones and zeros")

    # crossings near each boundary between used bits
    found = crossings(t, v)
    boundaries = t_first + k[1:] * ui
    near = np.searchsorted(found, boundaries + ui / 2) - np.searchsorted(found, boundaries - ui / 2)
    if np.any(near != np.abs(np.diff(bits[k]))):
        return 0.0

    # sign of every bit at every phase
    phases = np.arange(-0.5, 1.5, resolution)
    samples = np.interp(t_first + (k[None, :] + phases[:, None]) * ui, t, v)
    right = np.all((samples > 0) == (bits[k] == 1)[None, :], axis=1)
    if not right.any():
        return 0.0

    # widest run of good phases
    edges = np.diff(np.concatenate(([0], right.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1)
    return float(np.max(stops - starts) * resolution)


def mean_delay(t, first, second, expected, t_start, t_stop):
    """Mean delay from the crossings of first to the matching crossings of second, in seconds.

    Each crossing of first in the window is matched to the crossing of second in the same direction
    nearest to it plus expected, within half of expected. Every crossing must find its match, since a
    line that drops or adds a crossing has no single delay.
    """
    t, first = check_trace(t, first)
    t, second = check_trace(t, second)
    expected = _positive(expected, "expected delay")
    t_start, t_stop = _window(t, t_start, t_stop)
    if t_stop + 1.5 * expected > t[-1]:
        raise ValueError("the window ends too close to the end of the data to match its last crossings")

    delays = []
    for direction in (+1, -1):
        sources = crossings(t, first, 0.0, direction)
        sources = sources[(sources >= t_start) & (sources <= t_stop)]
        targets = crossings(t, second, 0.0, direction)
        for time in sources:
            near = targets[np.abs(targets - time - expected) < expected / 2]
            if near.size != 1:
                raise ValueError(f"the crossing at {time:.6g} has {near.size} matches near {expected:.3g} s later")
            delays.append(near[0] - time)
    if len(delays) < MIN_CROSSINGS:
        raise ValueError(f"only {len(delays)} crossings in the window, at least {MIN_CROSSINGS} are needed")
    return float(np.mean(delays))


def votes(data, edges):
    """Alexander votes (late, early, invalid) from data and crossing samples.

    edges[k] is the crossing sample between data[k-1] and data[k], so
    edges[0] is not used.  A crossing sample equal to the newer bit is a
    late vote: the clock samples after the crossing.
    """
    data = _bit_array(data, "data samples")
    edges = _bit_array(edges, "edge samples")
    if data.size != edges.size:
        raise ValueError(f"{data.size} data samples but {edges.size} edge samples")
    if data.size < 2:
        raise ValueError("votes need at least 2 data samples")

    older = data[:-1]
    newer = data[1:]
    crossing = edges[1:]
    change = older != newer

    late = int(np.count_nonzero(change & (crossing == newer)))
    early = int(np.count_nonzero(change & (crossing == older)))
    invalid = int(np.count_nonzero(~change & (crossing != newer)))
    return late, early, invalid


def crossing_offsets(t, v, ui, t_start, t_stop):
    """Crossing times in UI, folded modulo ui and centred on their median."""
    found, ui = _window_crossings(t, v, ui, t_start, t_stop)
    folded = _fold(found, ui)
    return folded - np.median(folded)


def phase_from_votes(late, early, invalid, offsets_ui):
    """Sampling instant in UI relative to the median crossing, positive when late.

    The share of late votes is the share of crossings that fall before
    the clock, so the phase is that quantile of the crossing offsets.
    """
    late = _count(late, "late votes", 0)
    early = _count(early, "early votes", 0)
    invalid = _count(invalid, "invalid votes", 0)
    offsets_ui = np.asarray(offsets_ui, dtype=float)

    if offsets_ui.ndim != 1 or offsets_ui.size < MIN_CROSSINGS:
        raise ValueError(f"at least {MIN_CROSSINGS} crossing offsets are needed")
    if not np.all(np.isfinite(offsets_ui)):
        raise ValueError("crossing offsets contain NaN or infinite values")

    decided = late + early
    if decided < MIN_VOTES:
        raise ValueError(f"{decided} late and early votes, at least {MIN_VOTES} are needed")
    if invalid > MAX_INVALID_FRACTION * (decided + invalid):
        raise ValueError(
            f"{invalid} of {decided + invalid} votes are invalid, more than "
            f"{MAX_INVALID_FRACTION:.0%}; the data and edge streams look misaligned "
            "or the clock polarity swapped"
        )
    if late == 0 or early == 0:
        side = "late" if early == 0 else "early"
        raise ValueError(
            f"all {decided} votes are {side}; the clock lies outside the crossing "
            "spread and its phase cannot be placed"
        )

    return float(np.quantile(offsets_ui, late / decided))


def edge_imbalance(t, v, bits, t_first, ui):
    """Mean crossing time after a run of two or more equal bits minus that after a single bit, in seconds.

    Positive when the line is under-equalised: a long run charges it further, so its crossing comes late.
    Each crossing is taken within half a UI of its bit boundary.
    """
    t, v = check_trace(t, v)
    bits = _bit_array(bits, "bits")
    ui = _positive(ui, "ui")
    found = crossings(t, v, 0.0, 0)
    after_run, after_single = [], []
    for k in range(2, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        boundary = t_first + k * ui
        if boundary - ui / 2 < t[0] or boundary + ui / 2 > t[-1]:
            continue
        near = found[np.abs(found - boundary) < ui / 2]
        if near.size != 1:
            continue
        (after_run if bits[k - 2] == bits[k - 1] else after_single).append(near[0] - boundary)
    if len(after_run) < 4 or len(after_single) < 4:
        raise ValueError(f"{len(after_run)} crossings after runs and {len(after_single)} after single bits; "
                         "at least 4 of each are needed")
    return float(np.mean(after_run) - np.mean(after_single))


def aperture_offset(offsets, lates, max_wrong=0.2):
    """The clock-to-crossing offset at which a crossing sampler's vote turns from early to late.

    offsets are clock edge minus crossing time, one per vote, and lates says which votes saw the new bit.
    A vote is late when its offset exceeds the aperture, so the answer is the split of the sorted offsets
    that the fewest votes disagree with, midway between the two offsets beside it.
    """
    offsets = np.asarray(offsets, dtype=float)
    lates = np.asarray(lates)
    if offsets.ndim != 1 or lates.shape != offsets.shape:
        raise ValueError("offsets and lates must be one-dimensional and of one length")
    if offsets.size < MIN_VOTES:
        raise ValueError(f"{offsets.size} votes, at least {MIN_VOTES} are needed")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets contain NaN or infinite values")
    if lates.dtype != bool:
        raise ValueError("lates must be booleans")
    if lates.all() or not lates.any():
        side = "late" if lates.all() else "early"
        raise ValueError(f"all {offsets.size} votes are {side}; the sweep never crossed the sampling instant")

    order = np.argsort(offsets)
    offsets, lates = offsets[order], lates[order]
    # votes wrong for a split below index k: late ones below it, early ones from it on
    wrong = np.concatenate(([0], np.cumsum(lates))) + np.concatenate((np.cumsum((~lates)[::-1])[::-1], [0]))
    split = int(np.argmin(wrong[1:-1])) + 1
    if wrong[split] > max_wrong * offsets.size:
        raise ValueError(f"{wrong[split]} of {offsets.size} votes disagree with the best split; "
                         "the votes do not follow the offsets")
    return float((offsets[split - 1] + offsets[split]) / 2)


def energy_pj(t, current, vdd, t_start, t_stop, bits):
    """Supply energy per bit in pJ over [t_start, t_stop].

    current is what the slice draws from vdd, positive when it draws.
    """
    t, current = check_trace(t, current, v_name="current")
    vdd = _positive(vdd, "vdd")
    bits = _count(bits, "bits", 1)
    t_start, t_stop = _window(t, t_start, t_stop)

    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.interp(times, t, current)
    charge = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))

    mean = charge / (t_stop - t_start)
    if mean <= 0:
        raise ValueError(
            f"mean supply current {mean:.6g} A is not positive; the current's sign looks swapped"
        )
    return vdd * charge / bits * 1e12
