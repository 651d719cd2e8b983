"""Deserializer output timing against the logic's input-delay budgets in the flow's SDC."""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, prbs, spice, stimulus, waves

ROOT = spice.ROOT
SDC = ROOT / "flow" / "interface.sdc"

# The ring runs at the mission clock's 540 MHz, the shortest clk250 cycle the logic is timed at.
RING_MHZ = 540.0
RING_START = 0.4e-9
RING_EDGE = 100e-12
WORD_LAG = 0.4e-9           # a sampler's word after its clock's rising edge, as in the characterisation
WORD_EDGE = 50e-12
CYCLES = 28                 # ring cycles of words, 14 bits on every output
SKIP_BITS = 3               # bits an output may show before SETTLE
SETTLE = 6e-9               # the divider's first cycles are left out
TAIL = 1e-9                 # so is a change cut off by the end of the run
STOP = RING_START + (CYCLES + 2) * 1e-6 / RING_MHZ
MAX_STEP = "50p"            # within 1.3 ps of a 10 ps run on every delay, in half the CPU time
PIN_LOAD = 20e-15           # up to 5 fF inside the logic and 100 um of wire from the slice
CLOCK_LOAD = 56e-15         # clk250's tree in the logic and its 40 um of wire, as in the lane
LEAST_CHANGES = 3           # rising and falling changes every output must make
CODES = dict(band=8, fine=128)
OUTPUTS = [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)]
SAVE = ["v(clk250)"] + [f"v({name})" for name in OUTPUTS]


class TimingError(RuntimeError):
    pass


def output_phases(count=16, bits=None, skip=SKIP_BITS):
    """PRBS7 phases whose bits, past the first skip, rise and fall at least LEAST_CHANGES times each.

    They are taken evenly spaced from all that qualify, so the outputs do not carry near copies of one stream.
    """
    bits = CYCLES // 2 if bits is None else bits
    period = prbs.prbs7(2 * 127)
    qualified = []
    for phase in range(127):
        steps = np.diff(period[phase:phase + bits][skip:])
        if min(np.sum(steps > 0), np.sum(steps < 0)) >= LEAST_CHANGES:
            qualified.append(phase)
    if len(qualified) < count:
        raise TimingError(f"{len(qualified)} PRBS7 phases of {bits} bits change often enough, {count} are needed")
    return [qualified[k * len(qualified) // count] for k in range(count)]


def word_bits(cycles=CYCLES):
    """Eight converter streams, one a row, with one PRBS7 phase on the even and one on the odd cycles.

    Each deserializer output takes every other word of one converter, so it sees one PRBS7 phase, as the
    lane's outputs do (a PRBS7 taken every 2^n bits is again a PRBS7).
    """
    if cycles % 2:
        raise TimingError(f"{cycles} ring cycles do not split evenly between the two banks")
    period = prbs.prbs7(2 * 127)
    phases = output_phases(bits=cycles // 2)
    words = np.zeros((8, cycles), dtype=int)
    for k in range(8):
        words[k, 0::2] = period[phases[2 * k]:phases[2 * k] + cycles // 2]
        words[k, 1::2] = period[phases[2 * k + 1]:phases[2 * k + 1] + cycles // 2]
    return words


def word_sources(vdd, bits, period):
    """PWL converter outputs that change WORD_LAG after each of the ring source's rising crossings."""
    first_rise = RING_START + RING_EDGE / 2
    lines = []
    for k, stream in enumerate(bits):
        points = [(0.0, vdd * stream[0])]
        for n in range(1, len(stream)):
            if stream[n] != stream[n - 1]:
                at = first_rise + n * period + WORD_LAG
                points += [(at - WORD_EDGE / 2, vdd * stream[n - 1]), (at + WORD_EDGE / 2, vdd * stream[n])]
        lines += [stimulus.pwl_source(f"vq{k}", f"q{k}_source", points),
                  f"rq{k} q{k}_source q{k} 300", f"cw_q{k} q{k} 0 9f $ 60 um"]
    return "\n".join(lines)


def loads():
    return "\n".join([f"cpin_{name} {name} 0 {PIN_LOAD * 1e15:g}f" for name in OUTPUTS] +
                     [f"cclk250 clk250 0 {CLOCK_LOAD * 1e15:g}f"])


def change_delays(t, clock, output, level, t_start, t_stop, name="output"):
    """Delays of every rising and of every falling change of output after clk250's last falling edge before it.

    Returns (rising, falling) arrays in s for the changes between t_start and t_stop. A change a whole clk250
    cycle or more after the last fall, or fewer than LEAST_CHANGES changes of either sign, is an error.
    """
    falls = measure.crossings(t, clock, level, -1)
    if falls.size < 3:
        raise TimingError(f"clk250 fell {falls.size} times, at least 3 are needed")
    cycle = float(np.median(np.diff(falls)))
    found = []
    for direction in (+1, -1):
        changes = measure.crossings(t, output, level, direction)
        changes = changes[(changes > t_start) & (changes < t_stop)]
        if changes.size < LEAST_CHANGES:
            raise TimingError(f"{name} {'rose' if direction > 0 else 'fell'} {changes.size} times between "
                              f"{t_start * 1e9:.1f} and {t_stop * 1e9:.1f} ns, at least {LEAST_CHANGES} "
                              "are needed")
        delays = []
        for change in changes:
            before = falls[falls < change]
            if not before.size:
                raise TimingError(f"{name} changed at {change * 1e9:.3f} ns before clk250 first fell")
            delay = change - before[-1]
            if delay >= cycle:
                raise TimingError(f"{name} changed at {change * 1e9:.3f} ns, past a whole cycle of clk250")
            delays.append(delay)
        found.append(np.array(delays))
    return tuple(found)


def transitions(t, output, vdd, t_start, t_stop, name="output"):
    """20 to 80 % times of every change of output between t_start and t_stop, the library's slew thresholds, in s."""
    low, high = 0.2 * vdd, 0.8 * vdd
    found = []
    for direction in (+1, -1):
        first, last = (low, high) if direction > 0 else (high, low)
        starts = measure.crossings(t, output, first, direction)
        ends = measure.crossings(t, output, last, direction)
        for middle in measure.crossings(t, output, vdd / 2, direction):
            if not t_start < middle < t_stop:
                continue
            before, after = starts[starts <= middle], ends[ends >= middle]
            if not (before.size and after.size):
                raise TimingError(f"{name}'s change at {middle * 1e9:.3f} ns does not swing 20 to 80 %")
            found.append(after[0] - before[-1])
    if not found:
        raise TimingError(f"{name} never changed between {t_start * 1e9:.1f} and {t_stop * 1e9:.1f} ns")
    return np.array(found)


def extremes(delays):
    """(earliest, latest, name of the earliest, name of the latest) over {name: (rising, falling)}."""
    if not delays:
        raise TimingError("no outputs measured")
    earliest = min(((float(np.min(np.concatenate(pair))), name) for name, pair in delays.items()))
    latest = max(((float(np.max(np.concatenate(pair))), name) for name, pair in delays.items()))
    return earliest[0], latest[0], earliest[1], latest[1]


BUDGET = re.compile(r"^\s*set_input_delay\s+-clock\s+clk250\s+-clock_fall\s+-(min|max)\s+(\S+)\s+"
                    r"\[get_ports \{data\[\*\] edges\[\*\]\}\]\s*$", re.M)


def sdc_budgets(text):
    """The -min and -max input delays of data and edges after clk250's fall, in ns, from the SDC's text."""
    found = {}
    for kind, value in BUDGET.findall(text):
        if kind in found:
            raise TimingError(f"the SDC gives the -{kind} input delay twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise TimingError(f"the SDC's -{kind} input delay '{value}' is not a number") from None
    if set(found) != {"min", "max"}:
        raise TimingError(f"the SDC lacks the {' and '.join(sorted({'min', 'max'} - set(found)))} input delay "
                          "of data and edges")
    if not 0 <= found["min"] < found["max"]:
        raise TimingError(f"the SDC's input delays {found['min']} and {found['max']} ns are not in order")
    return found["min"], found["max"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    budget_min, budget_max = sdc_budgets(SDC.read_text())

    period = 1e-6 / RING_MHZ
    waves_path = folder / "deserializer_timing.txt"
    deck = spice.fill(ROOT / "benches" / "deserializer_timing.sp", header=os.environ["SIGNOFF_HEADER"],
                      netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd, codes=stimulus.code_sources(vdd, **CODES),
                      ring_start=f"{RING_START:.4e}", ring_high=f"{period / 2 - RING_EDGE:.5e}",
                      ring_period=f"{period:.5e}", words=word_sources(vdd, word_bits(), period), loads=loads(),
                      save=" ".join(SAVE), stop=spice.stop_time(STOP), max_step=MAX_STEP, waves=waves_path)
    spice.run(deck, folder, "deserializer_timing", minutes=10)
    data = waves.read_wrdata(waves_path, SAVE, repeated_times=True)

    t = data["time"]
    window = (SETTLE, STOP - TAIL)
    delays = {name: change_delays(t, data["v(clk250)"], data[f"v({name})"], vdd / 2, *window, name)
              for name in OUTPUTS}
    earliest, latest, first, last = extremes(delays)
    edges = np.concatenate([transitions(t, data[f"v({name})"], vdd, *window, name) for name in OUTPUTS])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"deserializer_timing: ngspice took {used.ru_utime + used.ru_stime:.1f} CPU s, earliest {first}, "
          f"latest {last}", file=sys.stderr)
    print(f"earliest_ns = {earliest * 1e9:.4f}")
    print(f"latest_ns = {latest * 1e9:.4f}")
    print(f"earliest_slack_ns = {earliest * 1e9 - budget_min:.4f}")
    print(f"latest_slack_ns = {budget_max - latest * 1e9:.4f}")
    print(f"transition_min_ns = {np.min(edges) * 1e9:.4f}")
    print(f"transition_max_ns = {np.max(edges) * 1e9:.4f}")
    print(f"changes = {sum(pair[0].size + pair[1].size for pair in delays.values())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (KeyError, ValueError, FileNotFoundError, TimingError, spice.SimulationError) as error:
        print(f"deserializer_timing failed: {error}", file=sys.stderr)
        sys.exit(2)
