"""Delay-line taps on PRBS7 with the ring tuned to 500 MHz: tap spacing and jitter."""

import os
import sys
from pathlib import Path

import numpy as np

from . import prbs, ring, spice, stimulus, waves
from .measure import crossings

TARGET_MHZ = 500.0
RING_TOLERANCE = 0.01       # the taps run's own ring within 1 % of 500 MHz
BITS = 80
SETTLE = 12e-9              # ring release to the first bit
LEAST_PAIRS = 30
MAX_GAP = 400e-12           # a longer gap is a lost crossing or swapped taps
HIGH, LOW = -0.15, -0.35    # line input levels below vdd, as the CTLE drives them
TAPS = ("t0", "t1", "t2", "t3")


class TapsError(RuntimeError):
    pass


# Ring search

def tune(header, netlist, folder, vdd, target=TARGET_MHZ):
    """Band and fine for the target from three short sweeps; returns band, fine and the predicted MHz."""
    probe = [(4, 128), (8, 128), (12, 128)]
    coarse = ring.sweep(header, netlist, folder, vdd, probe, "tune_bands")
    fit = np.polyfit([band for band, _ in probe], coarse, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-9]
    roots = [root for root in roots if -2 <= root <= 17]
    if not roots:
        raise TapsError(f"no band near {target:.0f} MHz from {coarse}")
    band = int(min(max(round(min(roots, key=lambda root: abs(root - 8))), 0), 15))

    for attempt in range(3):
        low, high = ring.sweep(header, netlist, folder, vdd, [(band, 0), (band, 255)], f"tune_fine{attempt}")
        if target < low and band > 0:
            band -= 1
        elif target > high and band < 15:
            band += 1
        elif low <= target <= high:
            fine = int(round((target - low) / (high - low) * 255))
            return band, fine, low + (high - low) * fine / 255
        else:
            break
    raise TapsError(f"no fine code reaches {target:.0f} MHz near band {band}")


# Tap spacing

def tap_timing(t, traces, start, stop):
    """Mean spacing of each adjacent tap pair and the tap 0 to tap 3 peak-to-peak jitter, in seconds.

    Every tap 0 crossing in the window is followed along the line to the first crossing on each later
    tap. A gap over MAX_GAP, a crossing of the wrong direction or too few pairs fails.
    """
    if len(traces) != 4:
        raise ValueError(f"four taps are needed, got {len(traces)}")
    found = []
    for trace in traces:
        t, trace = waves.check_trace(t, trace)
        rising = crossings(t, trace, 0.0, +1)
        falling = crossings(t, trace, 0.0, -1)
        times = np.concatenate([rising, falling])
        signs = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
        order = np.argsort(times)
        found.append((times[order], signs[order]))

    gaps, spans = [], []
    first_times, first_signs = found[0]
    for time, sign in zip(first_times, first_signs):
        if time < start or time > stop:
            continue
        chain = [time]
        for times, signs in found[1:]:
            later = np.flatnonzero(times > chain[-1])
            if later.size == 0:
                raise ValueError(f"no crossing follows {chain[-1] * 1e9:.3f} ns on a later tap")
            k = later[0]
            if times[k] - chain[-1] > MAX_GAP:
                raise ValueError(f"gap of {(times[k] - chain[-1]) * 1e12:.0f} ps after {chain[-1] * 1e9:.3f} ns")
            if signs[k] != sign:
                raise ValueError(f"crossing at {times[k] * 1e9:.3f} ns runs the other way from tap 0's")
            chain.append(times[k])
        gaps.append(np.diff(chain))
        spans.append(chain[-1] - chain[0])
    if len(gaps) < LEAST_PAIRS:
        raise ValueError(f"{len(gaps)} tap 0 crossings in the window, at least {LEAST_PAIRS} are needed")
    means = np.mean(gaps, axis=0)
    return means, float(np.ptp(spans))


# Taps deck

DECK = """\
* Delay-line taps on PRBS7, ring at its tuned code
.include @HEADER@
.include @NETLIST@
.include @SLICE@
.options klu

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
vstart start 0 pwl(0 @VDD@ @RELEASE@ @VDD@ @RELEASED@ 0)

* PRBS7 through 50 ohm a side
@SOURCES@
rinp inp_src inp 50
rinn inn_src inn 50

xslice inp inn iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd 0 ring_slice

.control
set wr_singlescale
set wr_vecnames
save v(xslice.t0p) v(xslice.t0n) v(xslice.t1p) v(xslice.t1n) v(xslice.t2p) v(xslice.t2n) v(xslice.t3p) v(xslice.t3n) v(xslice.rkp) v(xslice.rkn)
tran 2p @STOP@ 0 @MAX_STEP@
let tap0 = v(xslice.t0p)-v(xslice.t0n)
let tap1 = v(xslice.t1p)-v(xslice.t1n)
let tap2 = v(xslice.t2p)-v(xslice.t2n)
let tap3 = v(xslice.t3p)-v(xslice.t3n)
let clock = v(xslice.rkp)-v(xslice.rkn)
wrdata @WAVES@ tap0 tap1 tap2 tap3 clock
quit
.endc
.end
"""


def prbs_sources(vdd, ui, first, bits=None):
    """PRBS7 on both sides at the equaliser's levels, each change a stimulus.RAMP ramp on the bit boundary."""
    bits = prbs.prbs7(BITS) if bits is None else bits
    starts = stimulus.segments((first, ui, bits))
    sides = []
    for name, node, sign in (("vinp", "inp_src", +1), ("vinn", "inn_src", -1)):
        level = lambda bit: vdd + (HIGH if (bit == 1) == (sign > 0) else LOW)
        points = [(0.0, level(starts[0][1]))]
        previous = starts[0][1]
        for time, bit in starts[1:]:
            if bit != previous:
                points += [(time - stimulus.RAMP / 2, level(previous)), (time + stimulus.RAMP / 2, level(bit))]
                previous = bit
        sides.append(stimulus.pwl_source(name, node, points))
    return "\n".join(sides), starts[-1][0] + ui


def taps_run(header, netlist, folder, vdd, band, fine, ring_mhz, name="taps"):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    slice_path = folder / f"{name}_slice.sp"
    slice_path.write_text(ring.slice_subcircuit() + "\n")
    ui = 1e-6 / ring_mhz / 4
    release = 4e-9
    first = release + SETTLE
    sources, end = prbs_sources(vdd, ui, first)
    waves_path = folder / f"{name}.txt"
    codes = stimulus.code_sources(vdd, band=band, fine=fine)
    deck = spice.fill(DECK, header=header, netlist=netlist, slice=slice_path, vdd=vdd, codes=codes,
                      release=release, released=release + 100e-12, sources=sources,
                      stop=spice.stop_time(end + 2e-9), max_step=ring.MAX_STEP, waves=waves_path)
    spice.run(deck, folder, name)
    data = waves.read_wrdata(waves_path, ["tap0", "tap1", "tap2", "tap3", "clock"], repeated_times=True)
    t = data["time"]
    measured = ring.window_mhz(t, data["clock"], first, end)
    if abs(measured / TARGET_MHZ - 1) > RING_TOLERANCE:
        raise TapsError(f"the ring ran at {measured:.2f} MHz in the taps run, not within 1 % of 500 MHz")
    spacings, jitter = tap_timing(t, [data[f"tap{k}"] for k in range(4)], first + 2e-9, end - 1e-9)
    return measured, spacings, jitter


def main():
    from .lane import Corner, LaneError

    try:
        corner = Corner()
        band, fine, predicted = tune(corner.header, corner.netlist, corner.folder, corner.vdd)
        print(f"tuned band {band} fine {fine}, {predicted:.2f} MHz predicted", file=sys.stderr)
        measured, spacings, jitter = taps_run(corner.header, corner.netlist, corner.folder, corner.vdd,
                                              band, fine, predicted)
    except (LaneError, TapsError, ring.RingError, ValueError, FileNotFoundError, spice.SimulationError) as error:
        print(f"taps failed: {error}", file=sys.stderr)
        return 2
    figures = {"band": band, "fine": fine, "ring_mhz": measured,
               "spacing01_ps": spacings[0] * 1e12, "spacing12_ps": spacings[1] * 1e12,
               "spacing23_ps": spacings[2] * 1e12, "spacing_min_ps": spacings.min() * 1e12,
               "spacing_max_ps": spacings.max() * 1e12, "jitter_t0_t3_ps": jitter * 1e12}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
