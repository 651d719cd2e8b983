"""Model parameters of one corner, measured from its cells."""

import json
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model_params, prbs, ring, spice, stimulus, waves

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
JOBS = int(os.environ.get("KOSRIN_JOBS", "2"))

# channel, pad and CTLE
STEP_AT = 0.5e-9
STEP_STOP = 20e-9
STEP_DT = 2e-12
TAIL_AFTER = 2.0e-9      # table from the transition until this long after the step's arrival
PRBS_UI = 500e-12
PRBS_BITS = 100
PRBS_BOOST = 4
PRBS_STOP = 60e-9
PRBS_FLIGHT = 12e-9      # the channel's delay lies inside this
PRBS_SKIP = 10e-9        # bits left out of the eye while the channel's memory fills
LIMIT_RANGE = (1.005, 20.0)
LIMIT_STEPS = 14

# ring: frequency against tail current at a few codes, then the table from every code's current
TARGET_MHZ = 500.0
RING_POINTS = 4
RING_INSET = 0.1
RING_STARTUP = 16e-9
RING_SETTLE = 10e-9
RING_WINDOW = 7.6e-9      # five crossings at the slowest code


class CharacteriseError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Tail current at every code

TAIL_V = 0.4


def bias_codes():
    """Codes for the operating points: every band at fine 0 and 255, and every fine code in band 0."""
    codes = [(band, fine) for band in range(1, model_params.BANDS) for fine in (0, 255)]
    return codes + [(0, fine) for fine in range(256)]


def bias_block(corner, folder):
    """The current one delay-cell tail draws at every code, from operating points of the bias block.

    Every fine code is measured in band 0 and the other bands at both fine ends. A code's current is its band's
    current at fine 0 plus band 0's fine curve scaled to that band's fine span, which keeps within 0.2 % of a
    full sweep at typical. A band or fine leg with the wrong size shows in the table.
    """
    folder = Path(folder)
    # ngspice's notes on stderr can land inside a printed line, so the currents go to a file of their own
    results = folder / "bias_currents.txt"
    results.unlink(missing_ok=True)
    runs = ["set numdgt=10"]
    codes = bias_codes()
    for band, fine in codes:
        runs += [f"alter vband{bit} dc = {corner.vdd if band >> bit & 1 else 0}" for bit in range(4)]
        runs += [f"alter vfine{bit} dc = {corner.vdd if fine >> bit & 1 else 0}" for bit in range(8)]
        runs += ["op", f"print i(vsense) >> {results}"]
    deck = spice.fill(BENCHES / "char_bias.sp", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
                      codes=stimulus.code_sources(corner.vdd, band=0, fine=0), tail_v=TAIL_V, runs="\n".join(runs))
    spice.run(deck, folder, "bias")
    return tail_currents(dict(zip(codes, read_currents(results, len(codes)))))


def read_currents(path, count):
    """Tail currents, one 'i(vsense) = value' line an operating point; any other line is an error."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    values = []
    for line in lines:
        found = re.fullmatch(r"i\(vsense\) = (\S+)", line.strip())
        if not found:
            raise CharacteriseError(f"garbled line in {path}: '{line}'")
        values.append(-float(found.group(1)))
    if len(values) != count:
        raise CharacteriseError(f"{len(values)} tail currents in {path} for {count} codes")
    return values


def tail_currents(measured):
    """The 16 x 256 table of tail currents from bias_codes()'s operating points."""
    if any(not value > 1e-6 for value in measured.values()):
        raise CharacteriseError("a tail current under 1 uA")
    fine = np.array([measured[0, code] - measured[0, 0] for code in range(256)])
    if not fine[-1] > 0:
        raise CharacteriseError("the fine DAC adds no current")
    table = np.zeros((model_params.BANDS, 256))
    for band in range(model_params.BANDS):
        span = measured[band, 255] - measured[band, 0]
        table[band] = measured[band, 0] + fine * span / fine[-1]
    return table


# Ring table

def ring_codes(currents, count=RING_POINTS):
    """Codes whose tail currents are evenly spaced in log just inside the range, highest first.

    The ring starts fastest at a high current. At the lowest codes of the fast cold corner the period
    alternates by 3 % from one cycle to the next, which fails the sweep's window check, and the ends were the
    codes whose windows still drifted after a large step.
    """
    flat = np.log(currents.reshape(-1))
    span = flat.max() - flat.min()
    targets = np.linspace(flat.max() - RING_INSET * span, flat.min() + RING_INSET * span, count)
    picks = [int(np.argmin(np.abs(flat - target))) for target in targets]
    return [(index // 256, index % 256) for index in picks]


def ring_block(corner, folder, currents):
    """Ring frequency at codes spread over the tail current range, in one stepped transient."""
    codes = ring_codes(currents)
    frequencies = ring.sweep(corner.header, corner.netlist, folder, corner.vdd, codes, "ring",
                             startup=RING_STARTUP, settle=RING_SETTLE, window=RING_WINDOW)
    points = {code: float(value) for code, value in zip(codes, frequencies)}
    log("ring: " + ", ".join(f"band {band} fine {fine} {value:.2f} MHz" for (band, fine), value in points.items()))
    return points


def frequency_of_current(points, currents):
    """Ring frequency as a function of tail current through the measured points: a monotone cubic in log-log,
    straight beyond the end points.

    The frequency goes nearly as the current (C*V/I with the swing held by the replica), so log-log is close to
    a straight line and a point at 500 MHz pins the table where the loop will run.
    """
    from scipy.interpolate import PchipInterpolator
    pairs = sorted((float(currents[band, fine]), value) for (band, fine), value in points.items())
    x = np.log([current for current, _ in pairs])
    y = np.log([value for _, value in pairs])
    if len(pairs) < 3 or np.any(np.diff(x) <= 0):
        raise CharacteriseError("the ring's points need three or more distinct tail currents")
    if np.any(np.diff(y) <= 0):
        raise CharacteriseError(f"the ring slows as its tail current rises: {[value for _, value in pairs]}")
    curve = PchipInterpolator(x, y, extrapolate=False)
    low_slope = (y[1] - y[0]) / (x[1] - x[0])
    high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])

    def law(current):
        u = np.log(current)
        inside = curve(np.clip(u, x[0], x[-1]))
        return np.exp(np.where(u < x[0], y[0] + low_slope * (u - x[0]),
                               np.where(u > x[-1], y[-1] + high_slope * (u - x[-1]), inside)))
    return law


def ring_params(points, currents):
    """The band and fine table at every code, from the tail currents and the measured points."""
    for value in points.values():
        if not 50 < value < 5000:
            raise CharacteriseError(f"a ring frequency of {value} MHz")
    table = frequency_of_current(points, currents)(currents)
    for band, row in enumerate(table):
        if np.any(np.diff(row) <= 0):
            raise CharacteriseError(f"band {band}: the ring does not speed up with every fine code")
    return dict(ring_fine_codes=list(range(256)), ring_mhz=table,
                ring_check=dict(measured={f"{band},{fine}": value for (band, fine), value in points.items()}))


def target_code(points, currents, target_mhz=TARGET_MHZ):
    """The code whose predicted frequency is nearest the target, taking the band with most fine range around it
    among the codes within 0.2 %. Where no code comes that close the nearest is taken, since the line bench
    needs the ring near 500 MHz only for its delay ratio."""
    table = frequency_of_current(points, currents)(currents)
    candidates = []
    for band, row in enumerate(table):
        fine = int(np.argmin(np.abs(row - target_mhz)))
        candidates.append((abs(row[fine] / target_mhz - 1), abs(fine - 128), band, fine))
    close = [candidate for candidate in candidates if candidate[0] < 2e-3]
    if close:
        _, _, band, fine = min(close, key=lambda candidate: candidate[1])
    else:
        _, _, band, fine = min(candidates)
        log(f"no code comes within 0.2 % of {target_mhz} MHz; the line bench runs at band {band} fine {fine}")
    return band, fine


# Channel, pad and CTLE

def ctle_deck(corner, starts, control):
    return spice.fill(BENCHES / "char_ctle.sp", header=corner.header, netlist=corner.netlist, root=ROOT,
                      channel=corner.channel, vdd=corner.vdd,
                      codes=stimulus.code_sources(corner.vdd, band=8, fine=128),
                      transmitter=stimulus.transmitter(starts, corner.vcm), control=control)


def boost_sources(boost, vdd):
    return [f"alter vboost{bit} dc = {vdd if boost >> bit & 1 else 0}" for bit in range(3)]


def ctle_block(corner, folder):
    """Step response at each boost code and a PRBS7 run at one code, all in one ngspice start.

    The step runs send one transition of the bench transmitter after a long run of zeros through the channel,
    pad and CTLE into the line's pre-driver. The PRBS run, a second circuit loaded in the same start, gives
    the CTLE's output compression: the model is a linear sum followed by S*tanh(u/S), and S is set so that
    the model's PRBS eye has the transistors' height.
    """
    folder = Path(folder)
    prbs_bits = prbs.prbs7(PRBS_BITS)
    prbs_starts = stimulus.segments((0.0, PRBS_UI, np.r_[[0, 0], prbs_bits]))
    (folder / "ctle_prbs.sp").write_text(ctle_deck(corner, prbs_starts, ""))

    control = ["* reset, or the next transient starts from where the last one ended",
               ".control", "set wr_singlescale", "set wr_vecnames", "save v(ctp) v(ctn)"]
    for boost in range(model_params.BOOSTS):
        control += ["reset", *boost_sources(boost, corner.vdd),
                    f"tran {STEP_DT:.3g} {spice.stop_time(STEP_STOP)} 0 10p",
                    f"wrdata {folder / f'ctle_step{boost}.txt'} v(ctp) v(ctn)"]
    control += [f"source {folder / 'ctle_prbs.sp'}", *boost_sources(PRBS_BOOST, corner.vdd), "save v(ctp) v(ctn)",
                f"tran {STEP_DT:.3g} {spice.stop_time(PRBS_STOP)} 0 10p",
                f"wrdata {folder / 'ctle_prbs.txt'} v(ctp) v(ctn)", "quit", ".endc"]
    starts = stimulus.segments((0.0, STEP_AT, [0]), (STEP_AT, STEP_AT, [1]))
    spice.run(ctle_deck(corner, starts, "\n".join(control)), folder, "ctle")

    grid = np.arange(0, STEP_STOP - STEP_AT, STEP_DT)
    steps = []
    for boost in range(model_params.BOOSTS):
        data = waves.read_wrdata(folder / f"ctle_step{boost}.txt", ["v(ctp)", "v(ctn)"], repeated_times=True)
        steps.append(step_response(data["time"], data["v(ctp)"] - data["v(ctn)"], STEP_AT, grid))
    data = waves.read_wrdata(folder / "ctle_prbs.txt", ["v(ctp)", "v(ctn)"], repeated_times=True)
    prbs_wave = (data["time"], 1e3 * (data["v(ctp)"] - data["v(ctn)"]))
    return ctle_params(np.array(steps), STEP_DT * 1e12, prbs_wave, np.r_[[0, 0], prbs_bits])


def step_response(t, v, step_at, grid):
    """The CTLE output in mV on grid (seconds after the transition), from the settled level before it."""
    t, v = waves.check_trace(t, v)
    before = (t > 0.2 * step_at) & (t < step_at - 25e-12)
    if np.count_nonzero(before) < 3 or t[-1] < step_at + grid[-1] - 1e-12:
        raise CharacteriseError("the step run does not cover the level before the step and the whole response")
    if np.ptp(v[before]) > 0.02 * np.max(np.abs(v[before])):
        raise CharacteriseError("the CTLE output had not settled before the step")
    return 1e3 * np.interp(step_at + grid, t, v)


def linearise(step_mv, limit_mv):
    """The step before the output's compression: u = S*atanh(v/S), from the level before the step."""
    inside = np.clip(np.asarray(step_mv) / limit_mv, -0.999, 0.999)
    u = limit_mv * np.arctanh(inside)
    return u - u[0]


def ctle_params(steps_mv, dt_ps, prbs_wave, prbs_bits):
    """Table and tail of every code's linear step, with the compression S that gives the model's PRBS eye the
    transistors' height. The eye falls as S rises, so S is found by bisection."""
    for row in steps_mv:
        if not (row[0] < -1 and row[-1] > 1):
            raise CharacteriseError(f"a step response runs from {row[0]:.1f} to {row[-1]:.1f} mV, not a rising step")
    settled = float(np.max(np.abs(steps_mv[:, [0, -1]])))

    def fitted(limit_mv, boosts):
        linear = np.array([linearise(row, limit_mv) for row in steps_mv])
        arrivals = [np.argmax(np.abs(row) > 0.1 * row[-1]) * dt_ps for row in linear]
        tail_start_ps = round(max(arrivals) + TAIL_AFTER * 1e12)
        tables, tails = zip(*(model_params.compress(linear[boost], dt_ps, tail_start_ps) for boost in boosts))
        return dict(step_dt_ps=dt_ps, step_mv=np.array(tables), tail_start_ps=float(tail_start_ps),
                    tail_tau_ps=list(model_params.TAIL_TAUS_PS), tail_mv=np.array(tails), ctle_limit_mv=limit_mv)

    t, v = prbs_wave
    target = prbs_eye_mv(t, v * 1e-3, prbs_bits)

    def model_eye(limit_mv):
        params = fitted(limit_mv, [PRBS_BOOST])
        model_t, model_v = model_params.ctle_waveform(params, 0, prbs_bits, PRBS_UI, start_s=0.0)
        return prbs_eye_mv(model_t, model_v, prbs_bits)

    low, high = settled * LIMIT_RANGE[0], settled * LIMIT_RANGE[1]
    eye_low, eye_high = model_eye(low), model_eye(high)
    if not eye_high <= target <= eye_low:
        raise CharacteriseError(f"no CTLE compression gives the transistors' PRBS eye of {target:.1f} mV: "
                                f"{eye_high:.1f} to {eye_low:.1f} mV")
    for _ in range(LIMIT_STEPS):
        middle = 0.5 * (low + high)
        if model_eye(middle) > target:
            low = middle
        else:
            high = middle
    limit_mv = 0.5 * (low + high)
    params = fitted(limit_mv, range(model_params.BOOSTS))
    params["ctle_check"] = dict(prbs_eye_mv=target, model_eye_mv=model_eye(limit_mv), settled_mv=settled)
    log(f"CTLE: PRBS eye {target:.1f} mV at boost {PRBS_BOOST}, compression {limit_mv:.1f} mV")
    return params


def prbs_eye_mv(t, v, bits):
    """Eye height of a PRBS run as the lane measures it, past the channel's flight time."""
    first = measure.align_waveform(t, v, bits, PRBS_UI, 0.0, PRBS_FLIGHT, 2e-12)
    skip = int(PRBS_SKIP / PRBS_UI)
    height, _ = measure.eye_height(t, v, bits[skip:], first + skip * PRBS_UI, PRBS_UI)
    return height * 1e3


# Buffer, line and replica bias

LINE_RELEASE = 5e-9
LINE_START = 10e-9
LINE_BITS = 32
LINE_UI = 500e-12
VBP_STEP_AT = 27e-9
VBP_STEP_CODES = 16
LINE_STOP = 40e-9
LINE_SAVES = ["v(ctp)", "v(ctn)", "v(xslice.xline.prep)", "v(xslice.xline.pren)", "v(xslice.t0p)", "v(xslice.t0n)",
              "v(xslice.t1p)", "v(xslice.t1n)", "v(xslice.t2p)", "v(xslice.t2n)", "v(xslice.t3p)", "v(xslice.t3n)",
              "v(xslice.rkp)", "v(xslice.rkn)", "v(xslice.xline.vbp)"]


def line_block(corner, folder, code):
    """PRBS7 from the pad through the CTLE into the buffer and line, with the ring running on the same bias,
    then a 16-code fine step for the replica's settling, in one transient."""
    folder = Path(folder)
    slice_path = folder / "line_slice.sp"
    slice_path.write_text(ring.slice_subcircuit(clock_load="equal") + "\n")
    band, fine = code
    if not 0 <= fine + VBP_STEP_CODES <= 255:
        fine = min(fine, 255 - VBP_STEP_CODES)
    bits = prbs.prbs7(LINE_BITS)
    starts = stimulus.segments((0.0, LINE_START, [0]), (LINE_START, LINE_UI, bits))
    codes = stimulus.code_sources(corner.vdd, band=band, fine=fine).splitlines()
    stepped = fine + VBP_STEP_CODES
    for bit in range(8):
        if (fine >> bit & 1) != (stepped >> bit & 1):
            before, after = [corner.vdd * (code >> bit & 1) for code in (fine, stepped)]
            codes = [line for line in codes if not line.startswith(f"vfine{bit} ")]
            codes.append(f"vfine{bit} fine{bit} 0 pwl(0 {before} {VBP_STEP_AT:.4e} {before} {VBP_STEP_AT + 100e-12:.4e} {after})")
    waves_path = folder / "line.txt"
    deck = spice.fill(BENCHES / "char_line.sp", header=corner.header, netlist=corner.netlist, slice=slice_path,
                      vdd=corner.vdd, codes="\n".join(codes), release=f"{LINE_RELEASE:.4e}",
                      transmitter=stimulus.transmitter(starts, corner.vcm), saves=" ".join(LINE_SAVES),
                      stop=spice.stop_time(LINE_STOP), waves=waves_path)
    spice.run(deck, folder, "line")
    data = waves.read_wrdata(waves_path, LINE_SAVES, repeated_times=True)
    params = line_params(data, bits)
    params["line_check"]["code"] = (band, fine)
    return params


def differential(data, positive, negative):
    return data[positive] - data[negative]


def matched_delays(t, early, late, low, high):
    """Delay from each crossing of early to the first crossing of late after it, same direction, inside
    [low, high]; fails unless every crossing of early finds exactly one partner."""
    first = measure.crossings(t, early, 0.0, 0)
    second = measure.crossings(t, late, 0.0, 0)
    first = first[(first > low) & (first < high)]
    if first.size < 8:
        raise CharacteriseError(f"only {first.size} crossings to match between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
    delays = []
    for time in first:
        after = second[second > time]
        if not after.size:
            raise CharacteriseError("a crossing finds no later crossing downstream")
        delays.append(after[0] - time)
    delays = np.array(delays)
    if np.ptp(delays) > 0.5 * np.median(delays):
        raise CharacteriseError(f"downstream crossings do not pair up: delays spread {np.ptp(delays) * 1e12:.0f} ps "
                                f"about {np.median(delays) * 1e12:.0f} ps")
    return delays


def swing_and_slope(t, v, low, high):
    """Settled amplitude (half the differential swing) and the mean slope magnitude at zero crossings."""
    inside = (t > low) & (t < high)
    amplitude = 0.5 * (np.percentile(v[inside], 99) - np.percentile(v[inside], 1))
    times = measure.crossings(t, v, 0.0, 0)
    times = times[(times > low) & (times < high)]
    slopes = np.abs(np.gradient(v, t)[np.searchsorted(t, times)])
    if not amplitude > 0 or times.size < 8:
        raise CharacteriseError("a tap neither swings nor crosses")
    return amplitude, float(np.median(slopes))


def line_params(data, bits):
    t = data["time"]
    low = LINE_START + 3e-9
    high = LINE_START + LINE_BITS * LINE_UI
    ctle = differential(data, "v(ctp)", "v(ctn)")
    pre = differential(data, "v(xslice.xline.prep)", "v(xslice.xline.pren)")
    taps = [differential(data, f"v(xslice.t{k}p)", f"v(xslice.t{k}n)") for k in range(4)]
    clock = differential(data, "v(xslice.rkp)", "v(xslice.rkn)")

    # ring period over the PRBS, the line's cells against the ring's
    period = measure.period(t, clock, int((high - low) * 450e6), low)
    ring_cell = period / 16
    buffer_delay = float(np.mean(matched_delays(t, ctle, pre, low, high - 1e-9)))
    copy_delay = float(np.mean(matched_delays(t, pre, taps[0], low, high - 1e-9)))
    spacings = [float(np.mean(matched_delays(t, taps[k], taps[k + 1], low + k * 0.3e-9, high))) for k in range(3)]
    cell = float(np.mean(spacings)) / 2

    # single-pole limiters: the slope at a crossing from a settled level is A/tau
    swing, _ = swing_and_slope(t, taps[3], low, high)
    taus = [swing_and_slope(t, taps[k], low, high) for k in range(4)]
    cell_tau = float(np.mean([amplitude / slope for amplitude, slope in taus]))

    # replica settling after the fine step, as a first-order lag
    vbp = data["v(xslice.xline.vbp)"]
    settle_ps = lag_constant(t, vbp, VBP_STEP_AT, LINE_STOP)

    return dict(buffer_delay_ps=buffer_delay * 1e12,
                line_delay_ratio=cell / ring_cell, cell_tau_ratio=cell_tau / cell,
                tap_swing_mv=float(np.mean([amplitude for amplitude, _ in taus])) * 1e3,
                ring_settle_ps=settle_ps * 1e12,
                line_check=dict(ring_mhz=1e-6 / period, copy_delay_ps=copy_delay * 1e12,
                                spacing_ps=[s * 1e12 for s in spacings], tap0_swing_mv=taus[0][0] * 1e3))


def lag_constant(t, v, step_at, stop):
    """Time constant of a first-order settling after step_at: the best fit of a + b*exp(-t/tau) over the rest of
    the run, with tau on a grid from 50 ps to 50 ns."""
    after = (t > step_at + 0.2e-9) & (t <= stop)
    if np.count_nonzero(after) < 20:
        raise CharacteriseError("the run holds too little of the settling")
    x = t[after] - step_at
    y = v[after]
    if np.ptp(y) < 1e-4:
        raise CharacteriseError(f"the settling node moved only {np.ptp(y) * 1e3:.2f} mV")
    best = None
    for tau in np.geomspace(50e-12, 50e-9, 400):
        columns = np.array([np.ones_like(x), np.exp(-x / tau)]).T
        solution, *_ = np.linalg.lstsq(columns, y, rcond=None)
        error = float(np.sum((columns @ solution - y) ** 2))
        if best is None or error < best[0]:
            best = (error, tau)
    if best[1] in (50e-12, 50e-9):
        raise CharacteriseError(f"the settling time constant lies outside 50 ps to 50 ns")
    return best[1]


# Stated parameters: jitter and noise of every model run, and what no block bench measures yet

SAMPLER_OFFSET_SIGMA_MV = 7.0
SAMPLER_OFFSET_SEED = 11
STATED = dict(
    ring_jitter_ps=model_params.STATED["ring_jitter_ps"],
    sampler_noise_mv=model_params.STATED["sampler_noise_mv"],
    sampler_tau_ps=222.0,         # 0.6 ns from 20 mV to the 300 mV swing
    sampler_window_ps=1000.0,     # half the sampler clock's period
    sampler_aperture_ps=0.0,
    clk250_delay_ps=150.0,
    output_delay_ps=100.0,
)


def stated_offsets():
    """Sampler offsets drawn once from the offset budget's sigma with a fixed seed."""
    return [float(value) for value in np.round(np.random.default_rng(SAMPLER_OFFSET_SEED).normal(0, SAMPLER_OFFSET_SIGMA_MV, 8), 2)]


def make(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def characterise(corner):
    """Measure the model's parameters at one corner and write model.params in its folder."""
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()

    def ring_and_line():
        currents = bias_block(corner, make(folder / "char_bias"))
        points = ring_block(corner, make(folder / "char_ring"), currents)
        line = line_block(corner, make(folder / "char_line"), target_code(points, currents))
        check = line.pop("line_check")
        points[tuple(check["code"])] = check["ring_mhz"]
        line["line_check"] = check
        return {**ring_params(points, currents), **line}

    with ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(ring_and_line), pool.submit(ctle_block, corner, make(folder / "char_ctle"))]
        results = [future.result() for future in futures]

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    params = dict(corner=corner.name, sampler_offset_mv=stated_offsets(), **STATED)
    for result in results:
        params.update(result)
    path = model_params.write(folder / "model.params", params)
    checks = {key: value for key, value in params.items() if key.endswith("_check")}
    (folder / "characterise.json").write_text(json.dumps(dict(cpu_s=cpu_s, wall_s=time.time() - started, **checks),
                                                         indent=1, default=str))
    log(f"characterised {corner.name} in {cpu_s:.0f} CPU s: {path}")
    params["char_cpu_s"] = cpu_s
    params["params_path"] = path
    return params


def main():
    from .lane import Corner
    try:
        params = characterise(Corner())
    except (CharacteriseError, model_params.ParamsError, spice.SimulationError, ValueError, FileNotFoundError) as error:
        log(f"characterisation failed: {error}")
        return 2
    print(f"char_cpu_s = {params['char_cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
