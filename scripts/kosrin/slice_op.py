"""Operating point of rx_slice: the drivers of vbp and the swing at the four taps."""

import os
import re
import sys
from pathlib import Path

from . import netlist, spice, stimulus

ROOT = spice.ROOT


def tap_swings(text):
    """The four tap differentials and the supply current from the op's printout."""
    values = {}
    for name, value in re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", text, re.M):
        values[name.lower()] = float(value)
    swings = []
    for tap in range(4):
        key = f"v(xslice.t{tap}p)-v(xslice.t{tap}n)"
        if key not in values:
            raise ValueError(f"the operating point printed no {key}")
        swings.append(abs(values[key]))
    if "i(vdd)" not in values:
        raise ValueError("the operating point printed no i(vdd)")
    return swings, -values["i(vdd)"]


def swing_error_pct(swings):
    """Tap 0's swing against the mean of the other three, in per cent."""
    others = sum(swings[1:]) / 3
    if others <= 0:
        raise ValueError("taps 1 to 3 show no swing")
    return 100 * (swings[0] - others) / others


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = Path(os.environ["SIGNOFF_NETLIST"])
    out = folder / "op.txt"
    deck = spice.fill(ROOT / "benches" / "slice_op.sp", header=os.environ["SIGNOFF_HEADER"], netlist=cells, root=ROOT,
                      vdd=vdd, vcm=vdd * 2 / 3, out=out,
                      codes=stimulus.code_sources(vdd, band=8, fine=128, boost=3))
    spice.run(deck, folder, "slice_op")
    swings, current = tap_swings(out.read_text())

    # An extracted delay_ring is flat, so its follower and tail fingers would each count. The count reads
    # the schematic, and LVS checks that the layout has the same connectivity.
    drivers = netlist.drivers(netlist.schematic(ROOT / "spice", "delay_ring"), "delay_ring", "vbp")
    print(f"vbp drivers: {' '.join(drivers) or 'none'}", file=sys.stderr)
    for tap, swing in enumerate(swings):
        print(f"tap{tap}_mv = {swing * 1e3:.2f}")
    print(f"tap0_swing_error_pct = {swing_error_pct(swings):.2f}")
    print(f"vbp_drivers = {len(drivers)}")
    print(f"supply_ma = {current * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, FileNotFoundError, spice.SimulationError) as error:
        print(f"slice_op failed: {error}", file=sys.stderr)
        sys.exit(2)
