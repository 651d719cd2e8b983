"""Drawn delay_ring alone: the ring tuned to 500 MHz on its tail current, then PRBS7 through the line."""

import sys
from pathlib import Path

import numpy as np

from . import prbs, ring, spice, waves
from .taps import HIGH, LOW, prbs_sources, tap_timing

TARGET_MHZ = 500.0
TARGET_SPACING = 250e-12
RING_TOLERANCE = 0.005
UI = 500e-12
BITS = 127
RELEASE = 5e-9
SETTLE = 12e-9              # ring release to the first window or bit
MAX_STEP = ring.MAX_STEP

# tail current search, amperes into the vbn diode
PROBE_CURRENTS = (480e-6, 720e-6, 1080e-6)
SECANT_SPAN = 0.02
STEP_SETTLE = 8e-9
STEP_WINDOW = 8e-9         # four crossings down to 190 MHz
TAPS = ("t0", "t1", "t2", "t3")
ROOT = spice.ROOT
BIAS_DIODE = "sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"


class LineError(RuntimeError):
    pass


# Figures

def spacing_error_pct(spacings, target=TARGET_SPACING):
    """Largest distance of a tap pair's mean spacing from the target, in percent of the target."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.shape != (3,):
        raise ValueError(f"three tap pair spacings are needed, got shape {spacings.shape}")
    if not np.all(np.isfinite(spacings)) or np.any(spacings <= 0):
        raise ValueError(f"tap pair spacings must be finite and positive, got {spacings}")
    if not (np.isfinite(target) and target > 0):
        raise ValueError(f"target spacing must be positive, got {target!r}")
    return float(np.max(np.abs(spacings - target)) / target * 100)


def current_for(currents, mhz, target=TARGET_MHZ):
    """Tail current for the target frequency, from a quadratic (three points) or straight line (two) through
    the measured points, read as current against frequency.

    The frequency must rise with the current, and the target may lie at most one probe span outside the
    probes, since a ring that far off is not on the curve that the probes saw.
    """
    currents = np.asarray(currents, dtype=float)
    mhz = np.asarray(mhz, dtype=float)
    if currents.ndim != 1 or currents.shape != mhz.shape or currents.size not in (2, 3):
        raise ValueError("two or three (current, frequency) points are needed")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(mhz)) and np.all(currents > 0)):
        raise ValueError("currents and frequencies must be finite, and currents positive")
    order = np.argsort(currents)
    currents, mhz = currents[order], mhz[order]
    if np.any(np.diff(currents) <= 0) or np.any(np.diff(mhz) <= 0):
        raise ValueError(f"the ring does not speed up with its tail current: {mhz} MHz at {currents * 1e6} uA")
    span = mhz[-1] - mhz[0]
    if not mhz[0] - span <= target <= mhz[-1] + span:
        raise ValueError(f"{target:.0f} MHz is too far outside the probes' {mhz[0]:.1f} to {mhz[-1]:.1f} MHz")
    fit = np.polyfit(mhz, currents, currents.size - 1)
    current = float(np.polyval(fit, target))
    if current <= 0:
        raise ValueError(f"the fit gives a current of {current * 1e6:.1f} uA")
    return current


# Decks

BENCH = """\
.include @HEADER@
.include @NETLIST@
.options klu

vdd vdd 0 dc @VDD@
vstart start 0 pwl(0 @VDD@ @RELEASE@ @VDD@ @RELEASED@ 0)

* bias lines, the bias block's diodes on plain sources
@TAIL@
ibuf vdd vbn_buf dc 50u
xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=12 ad=9.57 as=11.165 pd=69.48 ps=81.06 $ three tails wide, as in the bias block
xvbn_buf vbn_buf vbn_buf 0 0 @BIAS_DIODE@ $ 50 uA at 10 uA/um, as in the bias block
xwire_vbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 $ about 45 fF, the slice's 300 um estimate
xwire_vbn_buf vbn_buf 0 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7 $ about 45 fF, the slice's 300 um estimate

* line input behind the equaliser's output resistors
@SOURCES@
xsourcep inp_src inp 0 sky130_fd_pr__res_high_po w=5.73 l=1.012 $ 130 ohm, the equaliser's load
xsourcen inn_src inn 0 sky130_fd_pr__res_high_po w=5.73 l=1.012 $ 130 ohm, the equaliser's load

xdut inp inn t0p t0n t1p t1n t2p t2n t3p t3n clkp clkn vbn vbn_buf start vdd 0 delay_ring

* tap and clock loads
* The taps and the ring's clock node drive the slice's own preamplifiers and clock buffer. A gate sized to a
* preamplifier's 10.2 fF at 1 GHz read each tap pair 14 ps short, because the follower's bootstrap fades at
* the edges' frequencies and its input reaches 38 fF at 10 GHz.
@LOADS@

.control
set wr_singlescale
set wr_vecnames
save @SAVES@
tran 2p @STOP@ 0 @MAX_STEP@
@DIFFERENCES@
wrdata @WAVES@ @NAMES@
quit
.endc
.end
"""


def loads():
    """The slice's tap preamplifiers and clock buffer from their schematics, on the bias block's diodes."""
    clock_load = [line.replace(" vss ", " 0 ") for line in ring.CLOCK_LOAD]
    lines = [f".include {ROOT / 'spice' / 'preamp.sp'}", f".include {ROOT / 'spice' / 'clock_buffer.sp'}",
             "ismp vdd vbn_smp dc 50u",
             f"xvbn_smp vbn_smp vbn_smp 0 0 {BIAS_DIODE} $ the bias block's sampler diode",
             "iclk vdd vbn_clk dc 50u",
             f"xvbn_clk vbn_clk vbn_clk 0 0 {BIAS_DIODE} $ the bias block's clock diode"]
    lines += [f"xpre{k} {tap}p {tap}n pre{k}p pre{k}n vbn_smp vdd 0 preamp" for k, tap in enumerate(TAPS)]
    lines += ["xclock clkp clkn ck0p ck0n ck1p ck1n ck2p ck2n ck3p ck3n vbn_clk vdd 0 clock_buffer", *clock_load]
    return "\n".join(lines)


def held_input(vdd):
    return "\n".join([f"vinp inp_src 0 dc {vdd + HIGH:.4f}", f"vinn inn_src 0 dc {vdd + LOW:.4f}"])


def bench_deck(corner, name, tail, sources, stop, names, waves_path):
    nodes = [f"v({net}{side})" for net in names for side in "pn"]
    differences = [f"let {net} = v({net}p)-v({net}n)" for net in names]
    return spice.fill(f"* Drawn delay_ring, {name}\n" + BENCH, header=corner.header, netlist=corner.netlist,
                      vdd=corner.vdd, release=RELEASE, released=RELEASE + ring.EDGE, tail=tail, sources=sources,
                      bias_diode=BIAS_DIODE, loads=loads(), saves=" ".join(nodes), stop=spice.stop_time(stop),
                      max_step=MAX_STEP, differences="\n".join(differences), waves=waves_path, names=" ".join(names))


def run_bench(corner, name, tail, sources, stop, names):
    """One transient of the bench; returns the differential waveforms of names (clk and the taps)."""
    waves_path = Path(corner.folder).resolve() / f"{name}.txt"
    spice.run(bench_deck(corner, name, tail, sources, stop, names, waves_path), corner.folder, name)
    return waves.read_wrdata(waves_path, list(names), repeated_times=True)


# Ring search

def stepped_mhz(corner, currents, name):
    """Ring frequency at each tail current, from one stepped transient with the line input held."""
    changes, windows, stop = ring.schedule(len(currents), SETTLE, STEP_SETTLE, STEP_WINDOW, RELEASE)
    points = [(0.0, currents[0])]
    for time, before, after in zip(changes[1:], currents, currents[1:]):
        points += [(time, before), (time + ring.EDGE, after)]
    tail = "itail vdd vbn pwl(" + " ".join(f"{time:.6e} {amperes:.6e}" for time, amperes in points) + ")"
    data = run_bench(corner, name, tail, held_input(corner.vdd), stop, ["clk"])
    mhz = [ring.window_mhz(data["time"], data["clk"], *window) for window in windows]
    print(f"{name}: " + ", ".join(f"{amperes * 1e6:.2f} uA {value:.3f} MHz" for amperes, value in zip(currents, mhz)),
          file=sys.stderr)
    return mhz


def tune(corner):
    """Tail current for 500 MHz: three wide probes, then a secant pair around the first estimate."""
    probes = list(PROBE_CURRENTS)
    first = current_for(probes, stepped_mhz(corner, probes, "tune_probes"))
    pair = [first * (1 - SECANT_SPAN), first * (1 + SECANT_SPAN)]
    return current_for(pair, stepped_mhz(corner, pair, "tune_secant"))


# Line

def line_run(corner, current):
    first = RELEASE + SETTLE
    bits = prbs.prbs7(BITS)
    sources, end = prbs_sources(corner.vdd, UI, first, bits)
    data = run_bench(corner, "line", f"itail vdd vbn dc {current:.6e}", sources, end + 2e-9, ["clk", *TAPS])
    t = data["time"]
    mhz = ring.window_mhz(t, data["clk"], first, end)
    if abs(mhz / TARGET_MHZ - 1) > RING_TOLERANCE:
        raise LineError(f"the ring ran at {mhz:.2f} MHz in the line run, not within "
                        f"{RING_TOLERANCE:.1%} of {TARGET_MHZ:.0f} MHz")
    spacings, jitter = tap_timing(t, [data[tap] for tap in TAPS], first + 2e-9, end - 1e-9)
    return mhz, spacings, jitter, bits.size


def main():
    from .lane import Corner, LaneError

    try:
        corner = Corner()
        current = tune(corner)
        print(f"tail current {current * 1e6:.2f} uA for {TARGET_MHZ:.0f} MHz", file=sys.stderr)
        mhz, spacings, jitter, bits = line_run(corner, current)
        error = spacing_error_pct(spacings)
    except (LaneError, LineError, ring.RingError, ValueError, FileNotFoundError, spice.SimulationError) as failure:
        print(f"line failed: {failure}", file=sys.stderr)
        return 2
    figures = {"spacing_error_pct": error, "ring_mhz": mhz, "vbn_ua": current * 1e6,
               "spacing01_ps": spacings[0] * 1e12, "spacing12_ps": spacings[1] * 1e12,
               "spacing23_ps": spacings[2] * 1e12, "jitter_t0_t3_ps": jitter * 1e12, "bits": bits}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
