"""Clock path of rx_slice at the ring's top code: ring frequency, clk250's frequency and their ratio."""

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
MAX_STEP = "10p"
MIN_EDGES = 6           # rising edges in the window, for the ring and for clk250 alike
SAVE = ["v(xslice.ckp)", "v(xslice.ckn)", "v(clk250)"]


def rising_edges(t, v, level, t_start, t_stop, name):
    """Rising crossings of level inside [t_start, t_stop]; too few of them is an error."""
    t, v = waves.check_trace(t, v, v_name=name)
    if not t_stop > t_start:
        raise ValueError(f"window stop {t_stop!r} is not after its start {t_start!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} is outside the data's span {t[0]:.6g} to {t[-1]:.6g}")
    found = measure.crossings(t, v, level, +1)
    found = found[(found >= t_start) & (found <= t_stop)]
    if found.size < MIN_EDGES:
        raise ValueError(f"{name} has {found.size} rising edges between {t_start:.6g} and {t_stop:.6g}, "
                         f"at least {MIN_EDGES} are needed")
    return found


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

    clock = data["v(xslice.ckp)"] - data["v(xslice.ckn)"]
    figures = clock_figures(data["time"], clock, data["v(clk250)"], vdd, SETTLED, STOP)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"clock_path: ngspice took {used.ru_utime + used.ru_stime:.1f} CPU s", file=sys.stderr)
    print(f"ring_mhz = {figures['ring_mhz']:.2f}")
    print(f"clk250_mhz = {figures['clk250_mhz']:.2f}")
    print(f"divide_ratio = {figures['divide_ratio']:.4f}")
    print(f"clk250_swing_v = {figures['clk250_swing_v']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, FileNotFoundError, spice.SimulationError) as error:
        print(f"clock_path failed: {error}", file=sys.stderr)
        sys.exit(2)
