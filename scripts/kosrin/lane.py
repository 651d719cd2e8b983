"""Transistor lane at one corner on the codes that the logic found on the model: pilot run and main run."""

import argparse
import json
import os
import resource
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import characterise, measure, model_bench, prbs, ring, spice, stimulus, waves

ROOT = spice.ROOT
BENCHES = ROOT / "benches"

TARGET_HZ = 500e6
BIT_RATE = 2e9
T0 = 1 / BIT_RATE
RELEASE = 2e-9          # the operating point already holds vbp and the tails where they settle
PREAMBLE_END = 18e-9    # both runs send 1100 up to here, 16 ns after the release
MARKER = [1] * 8 + [0] * 8
SWEEP_BITS = 120        # at 1 % slow, tap 1's crossings slide 1.2 UI past the clock
SWEEP_SLOW = 0.01
PILOT_CYCLES = 20
MAIN_BITS = 320
TAIL = 4e-9             # the last word or so stays in the deserializer, and over 300 bits are still compared
COMPARE_AFTER = 10e-9   # words after this long past the first PRBS crossing hold no preamble bits

# Long runs: stretches of PRBS31, each named by the register's content at its first bit (oldest bit first) and its
# length, put into PRBS7 at these places. They hold a run of 17 zeros followed by 1, 0, 1; PRBS31's longest
# run of zeros, 30, with a lone 1 after it and then 27 zeros and 1, 0, 0, 1; and its longest run of ones, 31,
# followed by 28 zeros and three ones.
LONG_BASE_BITS = 240
LONG_RUNS = ((50, 0x7400015D, 40), (120, 0x40000000, 66), (190, 0x3FFFFFFF, 66))
DATA = ("prbs7", "long_runs")
# The model's ring table is swept at this same step. Both rings move with it, 550 ppm faster at 5 ps and
# 2,200 ppm slower at 20 ps than at 10 ps, and nearly every time step of the lane sits at this bound.
MAX_STEP = ring.MAX_STEP


class LaneError(RuntimeError):
    pass


def prbs31_stretch(seed, count):
    """count bits of PRBS31 that begin with the register's content seed, oldest bit first."""
    if count < 31:
        raise ValueError(f"a stretch of {count} bits is shorter than the register it starts from")
    history = [(seed >> (30 - k)) & 1 for k in range(31)]
    return np.concatenate([history, prbs.prbs31(count - 31, seed)]).astype(np.int64)


def with_long_runs(base, inserts):
    """base with each (place, seed, count) stretch of PRBS31 put in before base[place], places rising."""
    parts, last = [], 0
    for place, seed, count in inserts:
        if not last <= place <= len(base):
            raise ValueError(f"insert at {place} is out of order or past the {len(base)} base bits")
        parts += [base[last:place], prbs31_stretch(seed, count)]
        last = place
    parts.append(base[last:])
    return np.concatenate(parts).astype(np.int64)


def main_bits(data):
    """The main run's bits: PRBS7 alone, or PRBS7 with PRBS31's long runs put in."""
    if data == "prbs7":
        return prbs.prbs7(MAIN_BITS)
    if data == "long_runs":
        return with_long_runs(prbs.prbs7(LONG_BASE_BITS), LONG_RUNS)
    raise LaneError(f"unknown data {data!r}; the lane sends one of {', '.join(DATA)}")


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise LaneError(f"the lane runs under signoff; {', '.join(missing)} not set "
                            "(use: signoff sim signoff/kosrin.toml lane --corner tt_025C_1v80)")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vcm = self.vdd * 2 / 3
        self.channel = os.environ.get("KOSRIN_CHANNEL", "channel_16db")

    def fields(self, **more):
        return dict(header=self.header, netlist=self.netlist, root=ROOT, vdd=self.vdd, channel=self.channel, **more)


def log(message):
    print(message, file=sys.stderr, flush=True)


# Lane runs

SAVE_PILOT = ["v(xslice.ck1p)", "v(xslice.ck1n)", "v(xslice.t1p)", "v(xslice.t1n)", "v(xslice.t3p)", "v(xslice.t3n)",
              "v(xslice.qr1p)", "v(xslice.qr1n)", "v(xslice.qr3p)", "v(xslice.qr3n)"]
SAVE_MAIN = ["v(xslice.t0p)", "v(xslice.t0n)"] + SAVE_PILOT[:6] + ["v(xslice.ctp)", "v(xslice.ctn)", "v(clk250)",
                          "i(vdd)"] + [f"v(data{k})" for k in range(8)] + [f"v(edge{k})" for k in range(8)]


def lane_run(corner, name, codes, starts, stop, save):
    waves_path = corner.folder / f"{name}.txt"
    deck = spice.fill(BENCHES / "lane.sp", **corner.fields(
        codes=stimulus.code_sources(corner.vdd, **codes), release=f"{RELEASE:.4e}",
        transmitter=stimulus.transmitter(starts, corner.vcm), save=" ".join(save), step="2p",
        stop=spice.stop_time(stop), maxstep=MAX_STEP, waves=waves_path))
    spice.run(deck, corner.folder, name)
    return waves.read_wrdata(waves_path, save, repeated_times=True)


def pilot(corner, codes):
    """Ring period, the latency to tap 1, and where the edge samplers really sample against the clock.

    After the marker the transmitter sends PRBS7 one per cent slower than four times the ring, so tap 1's
    crossings slide across the rising edges. The latency is the median over those crossings, since the main
    run's PRBS crosses with the same spread, and the tap 1 and tap 3 rising-edge samplers' decisions show the
    offset from the clock's crossing at which a vote turns from early to late.
    """
    head = stimulus.preamble(int(PREAMBLE_END / T0))
    sweep_start = PREAMBLE_END + len(MARKER) * T0
    sweep_ui = T0 * (1 + SWEEP_SLOW)
    sweep = prbs.prbs7(SWEEP_BITS, seed=0x35)
    starts = stimulus.segments((0.0, T0, head), (PREAMBLE_END, T0, MARKER), (sweep_start, sweep_ui, sweep))
    sweep_end = sweep_start + SWEEP_BITS * sweep_ui
    stop = sweep_end + 9e-9
    data = lane_run(corner, "pilot", codes, starts, stop, SAVE_PILOT)
    t = data["time"]
    clock = data["v(xslice.ck1p)"] - data["v(xslice.ck1n)"]
    tap1 = data["v(xslice.t1p)"] - data["v(xslice.t1n)"]

    settled = RELEASE + 12e-9
    cycles = max(PILOT_CYCLES, int((stop - 2e-9 - settled) / (1.02 / TARGET_HZ)))
    period = measure.period(t, clock, cycles, settled)
    rising = measure.crossings(t, clock, 0.0, +1)
    edge = rising[rising < PREAMBLE_END][-1]

    # the marker's first rising crossing is the first one followed by a 4 ns gap
    crossings = measure.crossings(t, tap1, 0.0, 0)
    later = crossings[crossings > PREAMBLE_END]
    long = np.nonzero(np.abs(np.diff(later) - len(MARKER) / 2 * T0) < 0.5e-9)[0]
    if not len(long):
        raise LaneError("the pilot found no marker at tap 1: the line passes no data")
    first = later[long[0]]
    if np.interp(first + 0.2e-9, t, tap1) < 0:
        raise LaneError("the marker arrived at tap 1 with its sign swapped")
    marker_latency = first - PREAMBLE_END

    # median latency of the sweep's PRBS transitions
    sent = sweep_start + sweep_ui * np.nonzero(np.diff(sweep))[0] + sweep_ui
    arrived = [crossings[np.argmin(np.abs(crossings - time - marker_latency))] - time for time in sent]
    arrived = [delay for delay in arrived if abs(delay - marker_latency) < 0.4 * sweep_ui]
    if len(arrived) < len(sent) // 2:
        raise LaneError(f"only {len(arrived)} of the sweep's {len(sent)} transitions reached tap 1 near the marker's latency")
    latency = float(np.median(arrived))

    # votes of the rising-edge samplers at taps 1 and 3 against their crossings
    offsets, lates = [], []
    for tap in (1, 3):
        wave = data[f"v(xslice.t{tap}p)"] - data[f"v(xslice.t{tap}n)"]
        decision = data[f"v(xslice.qr{tap}p)"] - data[f"v(xslice.qr{tap}n)"]
        where = measure.crossings(t, wave, 0.0, 0)
        delay = (tap - 1) * 0.5 * T0
        for time in rising[(rising > sweep_start + latency + delay + 3e-9) & (rising < sweep_end + latency + delay - 1e-9)]:
            nearest = where[np.argmin(np.abs(where - time))]
            if abs(time - nearest) > 0.4 * sweep_ui:
                continue
            old = np.interp(nearest - sweep_ui / 2, t, wave) > 0
            new = np.interp(nearest + sweep_ui / 2, t, wave) > 0
            if old == new:
                continue
            offsets.append(time - nearest)
            lates.append((np.interp(time + 1e-9, t, decision) > 0) == new)
    aperture = measure.aperture_offset(np.array(offsets), np.array(lates))
    log(f"pilot: marker latency {marker_latency * 1e9:.4f} ns, median {latency * 1e9:.4f} ns; {len(offsets)} votes, "
        f"the samplers decide {aperture * 1e12:+.1f} ps from the clock's crossing")
    return period, edge, latency, aperture


def receive(data, t_from, vdd):
    """Data and edge bits in time order, read at clk250's rising edges after t_from."""
    t = data["time"]
    samples = measure.crossings(t, data["v(clk250)"] - vdd / 2, 0.0, +1)
    samples = samples[(samples > t_from) & (samples < t[-1] - 0.5e-9)]
    if len(samples) < 8:
        raise LaneError(f"only {len(samples)} clk250 edges after {t_from * 1e9:.1f} ns: the deserializer is not running")
    read = lambda name: (np.interp(samples, t, data[name]) > vdd / 2).astype(int)
    words = np.array([read(f"v(data{k})") for k in range(8)]).T
    edges = np.array([read(f"v(edge{k})") for k in range(8)]).T
    return words.reshape(-1), edges.reshape(-1)


def main_run(corner, codes, period, edge, latency, aperture, sent):
    ui = period / 4
    t0 = PREAMBLE_END + (edge - aperture - latency - PREAMBLE_END) % ui
    head = stimulus.preamble(int(PREAMBLE_END / T0))
    starts = stimulus.segments((0.0, T0, head), (t0, ui, sent))
    arrival = t0 + latency
    stop = arrival + len(sent) * ui + TAIL
    log(f"main run: UI {ui * 1e12:.4f} ps, PRBS from {t0 * 1e9:.5f} ns, latency {latency * 1e9:.4f} ns")
    data = lane_run(corner, "main", codes, starts, stop, SAVE_MAIN)
    figures = analyse(data, corner.vdd, sent, ui, t0, latency, period)
    figures["start_ns"] = t0 * 1e9
    return figures


def run_before(bits, k):
    """Length of the run of equal bits that ends just before bits[k]."""
    if not 0 < k < len(bits):
        raise ValueError(f"bit {k} has no bit before it among {len(bits)}")
    n = 1
    while k - 1 - n >= 0 and bits[k - 1 - n] == bits[k - 1]:
        n += 1
    return n


def analyse(data, vdd, sent, ui, t0, latency, period):
    """The main run's figures from its waveforms."""
    t = data["time"]
    arrival = t0 + latency
    end = arrival + len(sent) * ui
    window = (arrival + 10e-9, end - 1e-9)
    figures = {}

    # bits at the slice's outputs
    bits, edges = receive(data, arrival + COMPARE_AFTER, vdd)
    shift, errors, compared = measure.align_bits(sent, bits, 64)
    figures["errors"] = errors
    figures["bits"] = compared
    for k in np.nonzero(bits[:compared] != sent[shift:shift + compared])[0]:
        log(f"wrong bit: sent bit {shift + k} ({sent[shift + k]}) after a run of {run_before(sent, shift + k)}")

    # phase from the edge samplers' votes on tap 1's crossing spread
    late, early, invalid = measure.votes(bits[:compared], edges[:compared])
    tap1 = data["v(xslice.t1p)"] - data["v(xslice.t1n)"]
    offsets = measure.crossing_offsets(t, tap1, ui, *window)
    figures["votes_late"] = late
    figures["votes_early"] = early
    figures["votes_invalid"] = invalid
    try:
        figures["phase_ui"] = measure.phase_from_votes(late, early, invalid, offsets)
    except ValueError as error:
        figures["phase_error"] = str(error)

    # rate against the ring
    clock = data["v(xslice.ck1p)"] - data["v(xslice.ck1n)"]
    cycles = int((window[1] - window[0]) / period) - 2
    ring_period = measure.period(t, clock, cycles, window[0])
    figures["ring_mhz"] = 1e-6 / ring_period
    figures["tx_ppm"] = (ring_period / 4 / ui - 1) * 1e6
    figures["rate_pct"] = (1 / ui / BIT_RATE - 1) * 100

    # eyes
    ctle = data["v(xslice.ctp)"] - data["v(xslice.ctn)"]
    first = measure.align_waveform(t, ctle, sent, ui, t0 + latency - 2e-9, t0 + latency + 0.5e-9, 2e-12)
    skip = 20
    height, _ = measure.eye_height(t, ctle, sent[skip:], first + skip * ui, ui)
    figures["ctle_eye_mv"] = height * 1e3
    figures["ctle_eye_ui"] = measure.eye_width(t, ctle, sent[skip:], first + skip * ui, ui)

    # tap 3 lies a UI behind tap 1, where the pilot's latency was taken
    tap3 = data["v(xslice.t3p)"] - data["v(xslice.t3n)"]
    first = measure.align_waveform(t, tap3, sent, ui, arrival, arrival + 2 * ui, 2e-12)
    figures["tap3_eye_ui"] = measure.eye_width(t, tap3, sent[skip:], first + skip * ui, ui)
    figures["tap3_latency_ns"] = (first - t0) * 1e9

    # mean tap spacing, tap 0 to tap 3 over three gaps; a line that drops a crossing has none, and the
    # row that reads it fails on the missing figure
    tap0 = data["v(xslice.t0p)"] - data["v(xslice.t0n)"]
    try:
        figures["tap_spacing_ps"] = measure.mean_delay(t, tap0, tap3, 3 * ui / 2, *window) / 3 * 1e12
    except ValueError as error:
        figures["tap_spacing_error"] = str(error)

    # energy over the compared window
    window = (window[0], window[0] + int((window[1] - window[0]) / ui) * ui)
    bits_in_window = int(round((window[1] - window[0]) / ui))
    figures["energy_pj"] = measure.energy_pj(t, -data["i(vdd)"], vdd, *window, bits_in_window)
    figures["ui_ps"] = ui * 1e12
    figures["latency_ns"] = latency * 1e9
    figures["bit_shift"] = shift
    return figures


class Timer:
    """CPU seconds of the ngspice runs and of this process, part by part."""

    def __init__(self):
        self.parts = {}

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    @contextmanager
    def part(self, name):
        begun = self.now()
        try:
            yield
        finally:
            self.parts[name] = self.parts.get(name, 0.0) + self.now() - begun


def logic_codes(corner, timer):
    """The codes that the logic trained to on the model at this corner, the model's figures there, and the
    parameter file that the model ran on."""
    with timer.part("characterise"):
        params = characterise.characterise(corner)
    path = Path(params["params_path"])
    with timer.part("training"):
        trained = model_bench.train(corner, path)
    codes = {name: int(trained[name]) for name in ("band", "fine", "boost")}
    log(f"logic codes on the model: band {codes['band']} fine {codes['fine']} boost {codes['boost']}, "
        f"model ring {trained['ring_mhz']:.3f} MHz, tap spacing {trained['tap_spacing_ps']:.1f} ps")
    return codes, trained, path


def agreement_pct(model, transistors):
    """How far the model's figure lies from the transistors', in per cent of the latter."""
    if not transistors > 0:
        raise LaneError(f"the transistors' figure {transistors!r} is not positive, so the model can't be compared")
    return abs(model - transistors) / transistors * 100


def lane(corner, timer, data="prbs7"):
    """The pilot and main run on the logic's codes, and the model against them.

    The codes are never retuned here: the transmitter follows whatever ring the pilot measures, and the
    rate bound in main() catches a ring too far from 500 MHz.
    """
    sent = main_bits(data)
    corner.folder.mkdir(parents=True, exist_ok=True)
    codes, trained, params = logic_codes(corner, timer)

    with timer.part("pilot"):
        period, edge, latency, aperture = pilot(corner, codes)
    log(f"pilot: ring {1e-6 / period:.3f} MHz, model {trained['ring_mhz']:.3f} MHz")
    with timer.part("main"):
        figures = main_run(corner, codes, period, edge, latency, aperture, sent)

    # model against transistors, same codes, bits and bit time
    with timer.part("model_eye"):
        model_eye = model_bench.ctle_eye_mv(params, codes["boost"], sent, period / 4)
    figures["model_eye_mv"] = model_eye
    figures["model_tap_spacing_ps"] = trained["tap_spacing_ps"]
    figures["model_ring_mhz"] = trained["ring_mhz"]
    figures["pilot_mhz"] = 1e-6 / period
    figures["eye_agreement_pct"] = agreement_pct(model_eye, figures["ctle_eye_mv"])
    if "tap_spacing_ps" in figures:
        figures["tap_agreement_pct"] = agreement_pct(trained["tap_spacing_ps"], figures["tap_spacing_ps"])
    figures["ring_model_error_pct"] = agreement_pct(trained["ring_mhz"], figures["pilot_mhz"])

    # the codes printed are the ones both runs simulated
    figures.update(codes)
    figures["aperture_ps"] = aperture * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", choices=DATA, default="prbs7", help="the main run's bits")
    data = parser.parse_args(argv).data
    try:
        corner = Corner()
        timer = Timer()
        figures = lane(corner, timer, data)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        log(f"lane failed: {error}")
        return 2

    for part, seconds in timer.parts.items():
        figures[f"cpu_s_{part}"] = seconds
    figures["cpu_s"] = timer.now()
    figures["cpu_s_per_bit"] = timer.parts["main"] / len(main_bits(data))
    (corner.folder / "lane_figures.json").write_text(json.dumps(figures, indent=1, default=float))
    for name, value in figures.items():
        if isinstance(value, str):
            log(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")

    # the run says nothing of the design unless the pilot placed the phase and the rate
    problems = []
    if "phase_ui" not in figures:
        problems.append(f"the phase could not be placed: {figures.get('phase_error')}")
    elif abs(figures["phase_ui"]) > 0.1:
        problems.append(f"phase {figures['phase_ui']:+.3f} UI is outside 0.1 UI")
    if abs(figures["tx_ppm"]) > 100:
        problems.append(f"transmitter {figures['tx_ppm']:+.0f} ppm off four times the ring")
    if abs(figures["rate_pct"]) > 1:
        problems.append(f"rate {figures['rate_pct']:+.2f} % off 2 GBd")
    for problem in problems:
        log(f"lane check out: {problem}")
    return 3 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
