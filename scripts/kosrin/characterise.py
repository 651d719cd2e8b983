"""Model parameters of one corner, measured from its cells."""

import copy
import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, model_params, prbs, ring, ring_noise, spice, stimulus, waves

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
STEP_MAX = 20e-12        # twice the lane's step; at tt the tables stay within 1.9 mV of a 10 ps run
LIMIT_RANGE = (1.005, 20.0)
LIMIT_STEPS = 14
LINEAR_EYE_EXCESS = 0.01   # ss, 125 C reads 0.06 % under the linear sum with the settled level held

# ring: frequency against tail current at a few codes, then the table from every code's current
TARGET_MHZ = 500.0
RING_POINTS = 4
RING_INSET = 0.1
RING_RELEASE = 1e-9       # the operating point is the held ring's steady state
RING_STARTUP = 16e-9
RING_SETTLE = 20e-9       # vbp takes over 14 ns to settle at ss, 125 C after a large code step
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


def bias_block(corner, folder, name="bias"):
    """The current one delay-cell tail draws at every code, from operating points of the bias block.

    Every fine code is measured in band 0 and the other bands at both fine ends. A code's current is its band's
    current at fine 0 plus band 0's fine curve scaled to that band's fine span, which keeps within 0.2 % of a
    full sweep at typical. A band or fine leg with the wrong size shows in the table.
    """
    folder = Path(folder)
    # ngspice's notes on stderr can land inside a printed line, so the currents go to a file of their own.
    # Each op's plot is destroyed once printed, because ngspice slows with every plot it keeps.
    results = folder / "bias_currents.txt"
    results.unlink(missing_ok=True)
    runs = ["set numdgt=10"]
    codes = bias_codes()
    for band, fine in codes:
        runs += [f"alter vband{bit} dc = {corner.vdd if band >> bit & 1 else 0}" for bit in range(4)]
        runs += [f"alter vfine{bit} dc = {corner.vdd if fine >> bit & 1 else 0}" for bit in range(8)]
        runs += ["op", f"print i(vsense) >> {results}", "destroy all"]
    deck = spice.fill(BENCHES / "char_bias.sp", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
                      codes=stimulus.code_sources(corner.vdd, band=0, fine=0), tail_v=TAIL_V, runs="\n".join(runs))
    spice.run(deck, folder, name)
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


def ring_block(corner, folder, currents, name="ring"):
    """Ring frequency at codes spread over the tail current range, in one stepped transient."""
    codes = ring_codes(currents)
    frequencies = ring.sweep(corner.header, corner.netlist, folder, corner.vdd, codes, name, release=RING_RELEASE,
                             startup=RING_STARTUP, settle=RING_SETTLE, window=RING_WINDOW)
    points = {code: float(value) for code, value in zip(codes, frequencies)}
    log(f"{name}: " + ", ".join(f"band {band} fine {fine} {value:.2f} MHz" for (band, fine), value in points.items()))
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


def ring_params(points, currents, pin=None):
    """The band and fine table at every code, from the tail currents and the measured points.

    pin, a (code, MHz) pair measured near 500 MHz, scales the whole table to pass through it. Taken as one
    more point of the curve instead, a pin a few codes from a sweep point bent the curve between them: each
    sweep point still carries a few tenths of a per cent from the band step before it, and at ss the fine LSB
    above 500 MHz read 196 ppm where the ring bench measures 244.
    """
    measured = dict(points)
    if pin is not None:
        measured[pin[0]] = pin[1]
    for value in measured.values():
        if not 50 < value < 5000:
            raise CharacteriseError(f"a ring frequency of {value} MHz")
    table = frequency_of_current(points, currents)(currents)
    ratio = 1.0
    if pin is not None:
        ratio = pin[1] / table[pin[0]]
        table = table * ratio
    for band, row in enumerate(table):
        if np.any(np.diff(row) <= 0):
            raise CharacteriseError(f"band {band}: the ring does not speed up with every fine code")
    return dict(ring_fine_codes=list(range(256)), ring_mhz=table,
                ring_check=dict(measured={f"{band},{fine}": value for (band, fine), value in measured.items()},
                                pin_ratio=float(ratio)))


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


# Ring table at another temperature of the same corner

TEMPERATURE_VALUE = r"\s*=?\s*(\S+)\s*"
TEMPERATURE_OPTION = re.compile(r"(?<![\w.])temp\s*=\s*([^\s,]+)", re.I)


def temperature_settings(text):
    """Every place where a header sets the simulation temperature, as (start, end) of its value in text: the
    .temp cards and temp= in .option cards, their continuation lines included."""
    settings = []
    card = None
    offset = 0
    for line in text.splitlines(keepends=True):
        start = offset
        offset += len(line)
        body = re.sub(r"(^|\s)[$;].*", "", line.rstrip("\r\n"))
        if not body.strip() or body.lstrip().startswith("*"):
            continue
        found = re.match(r"\s*(\+|\S+)(.*)", body)
        word, rest, rest_at = found.group(1), found.group(2), start + found.start(2)
        if word != "+":
            card = word.lower()
        elif card == ".temp":
            raise CharacteriseError(f"a .temp card continues on '{body.strip()}', which is not read here")
        if card == ".temp":
            value = re.fullmatch(TEMPERATURE_VALUE, rest)
            if not value:
                raise CharacteriseError(f"the card '{body.strip()}' does not set one temperature")
            settings.append((rest_at + value.start(1), rest_at + value.end(1)))
        elif card in (".option", ".options", ".opt", ".opts"):
            settings += [(rest_at + setting.start(1), rest_at + setting.end(1))
                         for setting in TEMPERATURE_OPTION.finditer(rest)]
    return settings


def header_setting(text, header):
    """The one temperature setting of a header: its value's place and the value."""
    settings = temperature_settings(text)
    if len(settings) != 1:
        raise CharacteriseError(f"{header} sets the temperature {len(settings)} times, not once")
    start, end = settings[0]
    try:
        return start, end, float(text[start:end])
    except ValueError:
        raise CharacteriseError(f"{header} sets the temperature to '{text[start:end]}', not a number") from None


def header_temperature(header):
    return header_setting(Path(header).read_text(), header)[2]


def temperature_header(header, temperature, path):
    """A copy of a corner's header at another temperature, at path."""
    text = Path(header).read_text()
    start, end, _ = header_setting(text, header)
    Path(path).write_text(text[:start] + f"{temperature:g}" + text[end:])
    return Path(path)


def temperature_label(temperature):
    """-40 as n40, 125 as 125: a temperature in file and figure names."""
    return f"n{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def temperature_points(corner, folder, temperature):
    """Tail currents and ring points of the corner at another temperature, through a copy of its header."""
    folder = Path(folder)
    label = temperature_label(temperature)
    shifted = copy.copy(corner)
    shifted.header = temperature_header(corner.header, temperature, folder / f"header_{label}.spice")
    currents = bias_block(shifted, make(folder / "char_bias"), f"bias_{label}")
    points = ring_block(shifted, make(folder / "char_ring"), currents, f"ring_{label}")
    return points, currents


def temperature_table(points, currents, ring_check):
    """The 16 x 256 table at another temperature, scaled as the corner's own table was pinned."""
    table = ring_params(points, currents)
    # The line bench that pins the corner's table runs at the corner's own temperature only, so this table takes
    # the same scale: the corner's pinned over its unpinned value at the pin's code.
    table["ring_mhz"] = table["ring_mhz"] * ring_check["pin_ratio"]
    table["ring_check"]["pin_ratio"] = ring_check["pin_ratio"]
    return table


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
                    f"tran {STEP_DT:.3g} {spice.stop_time(STEP_STOP)} 0 {STEP_MAX:.3g}",
                    f"wrdata {folder / f'ctle_step{boost}.txt'} v(ctp) v(ctn)", "destroy all"]
    control += [f"source {folder / 'ctle_prbs.sp'}", *boost_sources(PRBS_BOOST, corner.vdd), "save v(ctp) v(ctn)",
                f"tran {STEP_DT:.3g} {spice.stop_time(PRBS_STOP)} 0 {STEP_MAX:.3g}",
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
        # The cable's slow tail outlasts the step run, so its last level is not the settled one. The run
        # starts at the DC level of a long run of zeros, and a long run of ones settles at its mirror.
        taus = model_params.MEASURED_TAIL_TAUS_PS
        settled = [-2 * limit_mv * np.arctanh(np.clip(row[0] / limit_mv, -0.999, 0.999)) for row in steps_mv]
        tables, tails = zip(*(model_params.compress(linear[boost], dt_ps, tail_start_ps, taus, settled[boost])
                              for boost in boosts))
        return dict(step_dt_ps=dt_ps, step_mv=np.array(tables), tail_start_ps=float(tail_start_ps),
                    tail_tau_ps=list(taus), tail_mv=np.array(tails), ctle_limit_mv=limit_mv)

    t, v = prbs_wave
    target = prbs_eye_mv(t, v * 1e-3, prbs_bits)

    def model_eye(limit_mv):
        params = fitted(limit_mv, [PRBS_BOOST])
        model_t, model_v = model_params.ctle_waveform(params, 0, prbs_bits, PRBS_UI, start_s=0.0)
        return prbs_eye_mv(model_t, model_v, prbs_bits)

    limit_mv = compression_limit(target, model_eye, settled * LIMIT_RANGE[0], settled * LIMIT_RANGE[1])
    params = fitted(limit_mv, range(model_params.BOOSTS))
    params["ctle_check"] = dict(prbs_eye_mv=target, model_eye_mv=model_eye(limit_mv), settled_mv=settled)
    log(f"CTLE: PRBS eye {target:.1f} mV at boost {PRBS_BOOST}, compression {limit_mv:.1f} mV")
    return params


def compression_limit(target, eye_of, low, high):
    """The compression S between low and high at which eye_of(S), which falls as S rises, reads target.

    With the shelf the second stage hardly limits on PRBS7, and the transistors' eye can sit a little
    under the linear sum's. Up to LINEAR_EYE_EXCESS under the least compression's eye takes high.
    """
    eye_low, eye_high = eye_of(low), eye_of(high)
    if eye_high > target >= eye_high / (1 + LINEAR_EYE_EXCESS):
        log(f"CTLE: the transistors' PRBS eye of {target:.1f} mV is {(eye_high / target - 1) * 100:.2f} % under "
            f"the least compression's, so the compression stays at {high:.0f} mV")
        return high
    if not eye_high <= target <= eye_low:
        raise CharacteriseError(f"no CTLE compression gives the transistors' PRBS eye of {target:.1f} mV: "
                                f"{eye_high:.1f} to {eye_low:.1f} mV")
    for _ in range(LIMIT_STEPS):
        middle = 0.5 * (low + high)
        if eye_of(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def prbs_eye_mv(t, v, bits):
    """Eye height of a PRBS run as the lane measures it, past the channel's flight time."""
    first = measure.align_waveform(t, v, bits, PRBS_UI, 0.0, PRBS_FLIGHT, 2e-12)
    skip = int(PRBS_SKIP / PRBS_UI)
    height, _ = measure.eye_height(t, v, bits[skip:], first + skip * PRBS_UI, PRBS_UI)
    return height * 1e3


# Buffer, line and replica bias

LINE_RELEASE = 1e-9
LINE_START = 6e-9
LINE_BITS = 32
LINE_UI = 500e-12
VBP_STEP_AT = 23e-9
VBP_STEP_CODES = 16
LINE_STOP = 36e-9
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


# Samplers and deserializer

SAMPLER_CODE = (8, 128)      # bias codes of the sampler decks; the sampler and clock tails don't follow them
RING_RISE = 0.45e-9          # first rising crossing of the decks' ring source
DATA_SWING = 0.6             # a line cell's swing, differential
DATA_EDGE = 120e-12          # full swing at about a line cell's slope at its crossing
OFFSET_STEP = 0.5e-3         # differential input step of the offset runs
VTH_STEP = 0.5e-3
RESISTOR_STEP = 1e-3         # relative
READ_MV = (6.0, 12.0)        # growth of the step run at which the offset runs are read
LINEAR_MV = 60.0             # largest latch output that still counts as linear
OFFSET_STOP = RING_RISE + 0.4e-9
APERTURE_PASSES = 6
APERTURE_RANGE = (-0.1e-9, 0.22e-9)
APERTURE_READ = 0.35e-9
RESOLVE_WARMUP_MV = 64.0
RESOLVE_LEVELS_MV = [32.0, 16.0, 8.0, 4.0, 2.0]
RESOLVE_STOP = RING_RISE + 2 * len(RESOLVE_LEVELS_MV) * 1e-9 + 3.3e-9
WORD_STOP = 9e-9
WORD_SETTLE = 1.5e-9           # the divider's start-up state is left out
NOISE_BAND = (1e6, 20e9)
SAMPLER_SAVES = ["v(ckp)", "v(ckn)", "v(xms.mp)", "v(xms.mn)", "v(xmsm.front_p)", "v(xmsm.front_n)"]
RESOLVE_SAVES = ["v(ring_p)", "v(ring_n)", "v(ckp)", "v(ckn)", "v(tap_p)", "v(tap_n)", "v(ms_p)", "v(ms_n)",
                 "v(xmsm.mp)", "v(xmsm.mn)", "v(ck500)"]
WORD_OUTPUTS = [f"d{k}" for k in range(8)] + [f"e{k}" for k in range(8)]
WORD_SAVES = ["v(ck500)", "v(clk250)"] + [f"v({name})" for name in WORD_OUTPUTS]

# The kit's mismatch, as its model cards write it for the devices that the preamplifier and latch use. A card
# that no longer reads this way stops the characterisation rather than giving a wrong sigma.
VTH_MISMATCH = {
    "sky130_fd_pr__nfet_01v8": (
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
        ["swx_vth={sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH"
         "*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}",
         "delvto={swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"],
        lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)),
    "sky130_fd_pr__nfet_01v8_lvt": (
        "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
        ["+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}"],
        lambda w, l: 1.0),
}
RESISTOR_MISMATCH = {
    "sky130_fd_pr__res_high_po": (
        ("sw_mm_sky130_fd_pr__res_generic_po_head", "sw_mm_sky130_fd_pr__res_high_po"),
        ["rsh={rhead_ps*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH"
         "*AGAUSS(0,1.0,1)/sqrt(w*mult))}",
         "rsh={sw_sky130_fd_pr__res_high_po_rs*(1+sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH"
         "*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}"]),
}


def kit_mismatch(header):
    """The kit's matching constants, mismatch_factor, and the text of every subcircuit in its model files."""
    header_text = Path(header).read_text()
    factor = re.search(r"^\.param\s+mismatch_factor\s*=\s*([-+\d.eE]+)", header_text, re.M | re.I)
    if not factor:
        raise CharacteriseError(f"{header} sets no mismatch_factor")
    constants, cards = {}, {}
    for path in re.findall(r"^\.include\s+(\S+)", header_text, re.M | re.I):
        if not Path(path).name.startswith("models_"):
            continue
        text = Path(path).read_text(errors="replace")
        for name, value in re.findall(r"(sw_mm_\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*(?:;|$)", text, re.M):
            constants[name] = float(value)
        for found in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S):
            lines = [line for line in found.group(2).splitlines() if not line.lstrip().startswith("*")]
            cards[found.group(1).lower()] = re.sub(r"\s+", "", "\n".join(lines))
    if not constants or not cards:
        raise CharacteriseError(f"no kit model files with matching constants in {header}")
    return dict(factor=float(factor.group(1)), constants=constants, cards=cards)


def kit_form(kit, model, fragments, terms):
    card = kit["cards"].get(model.lower())
    if card is None:
        raise CharacteriseError(f"the kit has no subcircuit {model}")
    if card.count("AGAUSS") != terms or any(fragment not in card for fragment in fragments):
        raise CharacteriseError(f"the kit's mismatch of {model} is not written as this characterisation reads it")


def kit_constant(kit, name):
    if name not in kit["constants"]:
        raise CharacteriseError(f"the kit has no matching constant {name}")
    return kit["constants"][name] * kit["factor"]


def block_devices(netlist_text, block):
    """[(instance, model, w, l, mult, nodes)] of the kit transistors and resistors inside one subcircuit.

    A cell netlist repeats a child that two cells share (cml_latch under sampler and sampler_msm). ngspice keeps
    the first definition and ignores the others, so only the first is read here.
    """
    from .netlist import logical_lines
    devices, inside, read = [], False, False
    for line in logical_lines(netlist_text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == block and not read
            continue
        if head.startswith(".ends"):
            read = read or inside
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([-+\d.eE]+)", line))
        bare = [word for word in re.sub(r"\s*=\s*", "=", line).split() if "=" not in word]
        model = bare[-1].lower()
        if model in VTH_MISMATCH or model in RESISTOR_MISMATCH:
            if "w" not in values or "l" not in values:
                raise CharacteriseError(f"{block}.{words[0]} has no w and l")
            devices.append((head, model, float(values["w"]), float(values["l"]),
                            float(values.get("mult", values.get("m", 1))), tuple(word.lower() for word in bare[1:-1])))
        elif model.startswith("sky130_fd_pr__") and "cap" not in model:
            raise CharacteriseError(f"{block}.{words[0]}: no mismatch form known for {model}")
    if not devices:
        raise CharacteriseError(f"no kit devices found in subcircuit {block}")
    return devices


def vth_sigma(kit, model, w, l, mult):
    constant, fragments, geometry = VTH_MISMATCH[model]
    kit_form(kit, model, fragments, 1)
    return kit_constant(kit, constant) * geometry(w, l) / math.sqrt(l * w * mult)


def resistor_sigma(kit, model, w, l, mult, head_ohm, body_ohm):
    """Relative sigma of a poly resistor, head and body drawn apart."""
    (head, body), fragments = RESISTOR_MISMATCH[model]
    kit_form(kit, model, fragments, 2)
    head_sigma = kit_constant(kit, head) / math.sqrt(w * mult)
    body_sigma = kit_constant(kit, body) / math.sqrt(w * l * mult)
    return math.hypot(head_ohm * head_sigma, body_ohm * body_sigma) / (head_ohm + body_ohm)


CLOCK_NODES = {"ckp", "ckn"}


def mirrored(devices):
    """[(device, copies)] of the devices whose threshold can move a sampler's balance.

    The mirror image of a device swaps every p data node with its n node. A device whose image is another
    device of the same size stands for both, since at balance the image moves the offset by the same amount
    the other way. A device that is its own image (a tail, or the clock pair's halves) keeps the circuit
    symmetric when it moves, so it moves no offset and is left out.
    """
    nodes = {node for *_, device_nodes in devices for node in device_nodes}

    def flip(node):
        for this, other in (("p", "n"), ("n", "p")):
            if node not in CLOCK_NODES and node.endswith(this) and node[:-1] + other in nodes:
                return node[:-1] + other
        return node

    kept, taken = [], set()
    for device in devices:
        if device[0] in taken:
            continue
        image = tuple(flip(node) for node in device[-1])
        if image == device[-1]:
            taken.add(device[0])
            continue
        twins = [other for other in devices if other[0] != device[0] and other[0] not in taken
                 and other[1:5] == device[1:5] and other[-1] == image]
        if len(twins) > 1:
            raise CharacteriseError(f"{device[0]} has {len(twins)} mirror images")
        taken.update([device[0]] + [twin[0] for twin in twins])
        kept.append((device, 1 + len(twins)))
    return kept


def perturbations(netlist_text):
    """One offset run a device or mirrored pair: preamplifier devices alone, latch devices in the MS master and
    the MSM's first latch at once, since each sampler reads only its own latch."""
    runs = [("xpre." + name, model, w, l, mult, ["xpre." + name], copies) for (name, model, w, l, mult, _), copies
            in mirrored(block_devices(netlist_text, "preamp"))]
    runs += [("latch." + name, model, w, l, mult, ["xms.xmaster." + name, "xmsm.xfront." + name], copies)
             for (name, model, w, l, mult, _), copies in mirrored(block_devices(netlist_text, "cml_latch"))]
    return runs


def offset_control(runs, folder):
    """Offset runs of each sampler: input at zero, a small input step, then every device moved in turn.

    Each sampler gets runs of its own, with the ring started so that its edge comes first. The other sampler's
    decision would otherwise kick back onto the shared preamplifier at that edge, with a sign that differs
    from run to run. The latches start from a decision, so the one balanced run is taken from each sign of it
    and the two are averaged for the systematic offset.
    """
    saves = " ".join(SAMPLER_SAVES)
    tran = f"tran 5p {OFFSET_STOP:.4g} 0 10p"
    lines = []
    for kind, first in (("rise", 1), ("fall", -1)):
        lines += [f"* {kind} sampler", f"alterparam first = {first}", "alterparam held = -1", "reset", f"save {saves}",
                  tran, f"wrdata {folder / f'offset_{kind}_other.txt'} {saves}", "alterparam held = 1", "reset",
                  f"save {saves}", tran, f"wrdata {folder / f'offset_{kind}_base.txt'} {saves}",
                  f"alter vlevel_p dc = {OFFSET_STEP / 2:.6g}", f"alter vlevel_n dc = {-OFFSET_STEP / 2:.6g}",
                  tran, f"wrdata {folder / f'offset_{kind}_step.txt'} {saves}", "alter vlevel_p dc = 0",
                  "alter vlevel_n dc = 0"]
        for index, (name, model, _, _, _, paths, _) in enumerate(runs):
            moves, backs = [], []
            for k, path in enumerate(paths):
                if model in VTH_MISMATCH:
                    card = f"@m.{path}.m{model}[delvto]"
                    moves += [f"let kept{k} = {card}", f"let moved{k} = kept{k} + {VTH_STEP:.6g}",
                              f"alter {card} = $&moved{k}"]
                    backs.append(f"alter {card} = $&kept{k}")
                else:
                    for part in ("rhead", "rbody"):
                        card = f"@r.{path}.{part}[resistance]"
                        moves += [f"let kept{k}{part} = {card}",
                                  f"let moved{k}{part} = kept{k}{part} * {1 + RESISTOR_STEP:.6g}",
                                  f"alter {card} = $&moved{k}{part}"]
                        backs.append(f"alter {card} = $&kept{k}{part}")
                        if k == 0 and kind == "rise":
                            moves.append(f"print {card} >> {folder / 'resistances.txt'}")
            # Vectors of the constants plot outlast the runs, so the kept values go there.
            lines += [f"* {name}", "setplot const", *moves, tran,
                      f"wrdata {folder / f'offset_{kind}_{index}.txt'} {saves}", "setplot const", *backs]
    return lines + ["alterparam first = 1"]


def aperture_control(folder):
    """Bisect the data edge against each sampler's clock edge, the MS on the rising and the MSM on the falling."""
    low, high = RING_RISE + APERTURE_RANGE[0], RING_RISE + APERTURE_RANGE[1]
    return [
        f"alterparam swing = {DATA_SWING}", f"alterparam edge = {DATA_EDGE:.4g}",
        f"let low_rise = {low:.6g}", f"let high_rise = {high:.6g}",
        f"let low_fall = {low + 1e-9:.6g}", f"let high_fall = {high + 1e-9:.6g}",
        "let pass = 0",
        f"while pass < {APERTURE_PASSES}",
        "  let try_rise = (low_rise + high_rise)/2",
        "  let try_fall = (low_fall + high_fall)/2",
        "  alterparam data_at = $&try_rise",
        "  alterparam data_back = $&try_fall",
        "  reset",
        f"  tran 5p {RING_RISE + 1.55e-9:.4g} 0 10p",
        "  let ck = v(ckp)-v(ckn)",
        "  let ms_master = v(xms.mp)-v(xms.mn)",
        "  let msm_first = v(xmsm.front_p)-v(xmsm.front_n)",
        "  meas tran t_rise when ck=0 rise=1",
        "  meas tran t_fall when ck=0 fall=1",
        f"  let read_rise = t_rise + {APERTURE_READ:.4g}",
        f"  let read_fall = t_fall + {APERTURE_READ:.4g}",
        "  meas tran ms_level find ms_master at=$&read_rise",
        "  meas tran msm_level find msm_first at=$&read_fall",
        "  if ms_level > 0",
        "    let low_rise = try_rise",
        "  else",
        "    let high_rise = try_rise",
        "  end",
        "  if msm_level < 0",
        "    let low_fall = try_fall",
        "  else",
        "    let high_fall = try_fall",
        "  end",
        "  let pass = pass + 1",
        "end",
        f"print low_rise high_rise low_fall high_fall > {folder / 'aperture_bounds.txt'}",
        "let try_rise = (low_rise + high_rise)/2",
        "let try_fall = (low_fall + high_fall)/2",
        "alterparam data_at = $&try_rise",
        "alterparam data_back = $&try_fall",
        "reset",
        "save v(ring_p) v(ring_n) v(tap_p) v(tap_n)",
        f"tran 5p {RING_RISE + 1.55e-9:.4g} 0 10p",
        f"wrdata {folder / 'aperture.txt'} v(ring_p) v(ring_n) v(tap_p) v(tap_n)",
    ]


def resolve_sequence():
    """Tap levels for the resolution run. The level changes 0.3 ns after each ring edge, so each sampling edge
    sees the level of the half period before it. Each sampler's decisions alternate in sign, so every one
    overturns the one before, and their size falls from the warm-up level through RESOLVE_LEVELS_MV."""
    magnitudes = [RESOLVE_WARMUP_MV] + RESOLVE_LEVELS_MV
    halves = []
    for k, magnitude in enumerate(magnitudes):
        sign = 1 if k % 2 == 0 else -1
        halves += [sign * magnitude, -sign * magnitude]
    points = [(0.0, 0.0)]
    for k, level_mv in enumerate(halves):
        change = max(RING_RISE - 0.7e-9 + k * 1e-9, 20e-12)
        points += [(change - 10e-12, points[-1][1]), (change + 10e-12, level_mv * 1e-3)]
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        body = " ".join(f"{time:.5e} {{sequence*{sign * volts / 2:.6g}}}" for time, volts in points)
        lines.append(f"vsequence_{side} tap_src_{side} data_{side} pwl({body})")
    return "\n".join(lines), halves


def word_sources(vdd):
    """Sampler words that toggle every other word, 0.4 ns after the sampler clock's rising edge."""
    lines = []
    for k in range(8):
        lines += [f"vq{k} q{k}_source 0 pulse(0 {vdd} {RING_RISE + 0.4e-9:.4e} 50p 50p 3.95n 8n)",
                  f"rq{k} q{k}_source q{k} 300", f"cw_q{k} q{k} 0 9f"]
    return "\n".join(lines)


def word_loads():
    """The logic's input and the wire on every output, as in the lane."""
    return "\n".join([f"c{name} {name} 0 11f" for name in WORD_OUTPUTS] + ["cclk250 clk250 0 56f"])


def sampler_block(corner, folder):
    """Offset sigma, noise, aperture and regeneration of the samplers and the deserializer's delays, in one
    ngspice start.

    The first circuit holds one tap's preamplifier, MS and MSM samplers on the clock buffer, loaded as in the
    slice. The deserializer comes in a second circuit on its own clock buffer and converter, loaded at the end
    of the same start, because it slows every run of the first severalfold. Its delay from the ring is the
    first circuit's delay to ck500 plus its own from ck500.
    """
    folder = Path(folder)
    for stale in ("resistances.txt", "aperture_bounds.txt"):
        (folder / stale).unlink(missing_ok=True)
    runs = perturbations(Path(corner.netlist).read_text())
    sequence, halves = resolve_sequence()
    codes = stimulus.code_sources(corner.vdd, band=SAMPLER_CODE[0], fine=SAMPLER_CODE[1])
    words_deck = spice.fill(BENCHES / "char_deserializer.sp", header=corner.header, netlist=corner.netlist,
                            vdd=corner.vdd, codes=codes, words=word_sources(corner.vdd), loads=word_loads())
    (folder / "sampler_words.sp").write_text(words_deck)

    control = ["set wr_singlescale", "set wr_vecnames",
               "* noise of the MS master while it tracks, at the operating point; KLU breaks .noise",
               "option sparse",
               f"noise v(xms.mp, xms.mn) vlevel_p dec 10 {NOISE_BAND[0]:.3g} {NOISE_BAND[1]:.3g}",
               "option klu",
               "setplot noise1", f"wrdata {folder / 'noise.txt'} onoise_spectrum inoise_spectrum",
               *offset_control(runs, folder), *aperture_control(folder),
               "* regeneration from a falling sequence of levels",
               "alterparam swing = 0", "alterparam sequence = 1", "reset", f"save {' '.join(RESOLVE_SAVES)}",
               f"tran 5p {spice.stop_time(RESOLVE_STOP)} 0 10p", f"wrdata {folder / 'resolve.txt'} {' '.join(RESOLVE_SAVES)}",
               f"source {folder / 'sampler_words.sp'}", f"save {' '.join(WORD_SAVES)}",
               f"tran 5p {spice.stop_time(WORD_STOP)} 0 20p", f"wrdata {folder / 'words.txt'} {' '.join(WORD_SAVES)}",
               "quit"]
    deck = spice.fill(BENCHES / "char_sampler.sp", header=corner.header, netlist=corner.netlist, vdd=corner.vdd,
                      codes=codes, sequence=sequence, control="\n".join(control))
    spice.run(deck, folder, "sampler")

    kit = kit_mismatch(corner.header)
    sigmas = device_sigmas(kit, runs, read_resistances(folder / "resistances.txt"))
    steps = [VTH_STEP if model in VTH_MISMATCH else RESISTOR_STEP for _, model, *_ in runs]
    offsets = {kind: offset_sensitivities(read_sampler_run(folder / f"offset_{kind}_base.txt"),
                                          read_sampler_run(folder / f"offset_{kind}_other.txt"),
                                          read_sampler_run(folder / f"offset_{kind}_step.txt"),
                                          [read_sampler_run(folder / f"offset_{kind}_{k}.txt") for k in range(len(runs))],
                                          steps, kind) for kind in ("rise", "fall")}
    noise = noise_rms(read_noise(folder / "noise.txt"))
    apertures = aperture(waves.read_wrdata(folder / "aperture.txt", ["v(ring_p)", "v(ring_n)", "v(tap_p)", "v(tap_n)"]),
                         read_bounds(folder / "aperture_bounds.txt"))
    resolve = waves.read_wrdata(folder / "resolve.txt", RESOLVE_SAVES)
    words = waves.read_wrdata(folder / "words.txt", WORD_SAVES)
    return sampler_params(offsets, sigmas, [(name, run[-1]) for name, *run in runs], noise, apertures, resolve, halves,
                          words, corner.vdd)


def read_sampler_run(path):
    data = waves.read_wrdata(path, SAMPLER_SAVES, repeated_times=True)
    t = data["time"]
    return dict(t=t, ck=data["v(ckp)"] - data["v(ckn)"], rise=data["v(xms.mp)"] - data["v(xms.mn)"],
                fall=data["v(xmsm.front_p)"] - data["v(xmsm.front_n)"])


def read_resistances(path):
    """{card: ohms} from the 'print @r...[resistance]' lines; any other line is an error."""
    values = {}
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    for line in lines:
        found = re.fullmatch(r"(@r\.\S+\[resistance\]) = ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", line.strip())
        if not found:
            raise CharacteriseError(f"garbled line in {path}: '{line}'")
        values[found.group(1)] = float(found.group(2))
    return values


def device_sigmas(kit, runs, resistances):
    """Each run's device sigma: threshold in volts, or a resistor's relative value."""
    sigmas = []
    for _, model, w, l, mult, paths, _ in runs:
        if model in VTH_MISMATCH:
            sigmas.append(vth_sigma(kit, model, w, l, mult))
            continue
        try:
            head, body = (resistances[f"@r.{paths[0]}.{part}[resistance]"] for part in ("rhead", "rbody"))
        except KeyError:
            raise CharacteriseError(f"no resistance printed for {paths[0]}") from None
        sigmas.append(resistor_sigma(kit, model, w, l, mult, head, body))
    return sigmas


def clock_edge(run, rising, after=0.2e-9):
    edges = measure.crossings(run["t"], run["ck"], 0.0, 1 if rising else -1)
    edges = edges[edges > after]
    if not edges.size:
        raise CharacteriseError("the sampler clock makes no edge in an offset run")
    return float(edges[0])


def offset_sensitivities(base, other, step, moved, steps, kind):
    """Input offset of one sampler per unit of each device's parameter, and its systematic offset, in volts.

    Near balance a latch's output grows as the sum of its input and its devices' imbalance, so each run's
    departure from the balanced run, over the step run's departure, gives that device's offset in units of the
    input step. The runs are read where the step run has grown to READ_MV; a figure that moves between the two
    readings means the latch had already left its linear range. The systematic offset is the mean of the
    balanced runs from both signs of the latches' earlier decisions (base and other).
    """
    edge = clock_edge(base, kind == "rise")
    grid = np.arange(edge, min(run["t"][-1] for run in [base, other, step, *moved]), 1e-12)
    trace = lambda run: np.interp(grid, run["t"], run[kind])
    reference = trace(base)
    growth = trace(step) - reference
    reads = []
    for level_mv in READ_MV:
        beyond = np.flatnonzero(np.abs(growth) >= level_mv * 1e-3)
        if not beyond.size:
            raise CharacteriseError(f"the {kind} sampler did not grow a {OFFSET_STEP * 1e3:g} mV step to {level_mv:g} mV")
        reads.append(int(beyond[0]))
    systematic = [-0.5 * (reference[k] + trace(other)[k]) / growth[k] * OFFSET_STEP for k in reads]
    sensitivities = []
    for run, size in zip([other, *moved], [1.0, *steps]):
        if np.max(np.abs(trace(run)[:reads[1] + 1])) > LINEAR_MV * 1e-3:
            raise CharacteriseError(f"the {kind} sampler's output passed {LINEAR_MV:g} mV before it was read")
        shift = trace(run) - reference
        offsets = [-shift[k] / growth[k] * OFFSET_STEP for k in reads]
        if abs(offsets[0] - offsets[1]) > 0.2 * abs(offsets[1]) + 20e-6:
            raise CharacteriseError(f"the {kind} sampler's offset run reads {offsets[0] * 1e3:.3f} and "
                                    f"{offsets[1] * 1e3:.3f} mV at its two readings")
        sensitivities.append(offsets[1] / size)
    return dict(systematic=systematic[1], sensitivities=sensitivities[1:], read_ps=(grid[reads[1]] - edge) * 1e12,
                kick_mv=1e3 * sensitivities[0])


def offset_sigma_mv(sensitivities, sigmas, copies):
    return 1e3 * math.sqrt(sum(count * (s * sigma) ** 2 for s, sigma, count in zip(sensitivities, sigmas, copies)))


def read_noise(path):
    """frequency, onoise_spectrum and inoise_spectrum columns of a wrdata file from the noise plot."""
    lines = Path(path).read_text().split("\n") if Path(path).is_file() else []
    rows = [line.split() for line in lines if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
        raise CharacteriseError(f"{path} is missing or has no noise columns")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise CharacteriseError(f"garbled number in {path}") from None
    if values.ndim != 2 or values.shape[1] != 3:
        raise CharacteriseError(f"{path} has rows of the wrong length")
    return dict(time=values[:, 0], onoise_spectrum=values[:, 1], inoise_spectrum=values[:, 2])


def noise_rms(data):
    """Input-referred rms noise in volts: the output noise integrated over the run's band, over the
    low-frequency gain. A tracking latch samples its output node's whole noise, so the band reaches past its pole."""
    frequency = data["time"]
    output = np.asarray(data["onoise_spectrum"], float)
    referred = np.asarray(data["inoise_spectrum"], float)
    if frequency.size < 20 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(output)) \
            or not np.all(referred > 0):
        raise CharacteriseError("the noise run gave no usable spectrum")
    gain = output[0] / referred[0]
    if not gain > 1:
        raise CharacteriseError(f"the tracking sampler's gain is {gain:.2f}; it was not tracking")
    if output[-1] > 0.1 * output.max():
        raise CharacteriseError("the output noise has not rolled off by the end of the band")
    power = np.sum(0.5 * (output[1:] ** 2 + output[:-1] ** 2) * np.diff(frequency))
    return math.sqrt(power) / gain


def read_bounds(path):
    """The bisection's last bounds, from 'name = value' lines."""
    values = {}
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    for line in lines:
        found = re.fullmatch(r"(\w+) = ([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)", line.strip())
        if not found:
            raise CharacteriseError(f"garbled line in {path}: '{line}'")
        values[found.group(1)] = float(found.group(2))
    names = ["low_rise", "high_rise", "low_fall", "high_fall"]
    if sorted(values) != sorted(names):
        raise CharacteriseError(f"{path} holds {sorted(values)}, not the four bounds")
    return values


def aperture(data, bounds):
    """Each sampler's sampling instant after its ring edge: where a data edge at the tap flips its decision."""
    span = (APERTURE_RANGE[1] - APERTURE_RANGE[0]) / 2 ** APERTURE_PASSES
    for kind, offset in (("rise", 0.0), ("fall", 1e-9)):
        low, high = bounds[f"low_{kind}"], bounds[f"high_{kind}"]
        if not 0 < high - low < 1.5 * span:
            raise CharacteriseError(f"the {kind} aperture search did not converge: {low:.4g} to {high:.4g} s")
        ends = RING_RISE + offset + np.array(APERTURE_RANGE)
        if min(low - ends[0], ends[1] - high) < 1e-12:
            raise CharacteriseError(f"the {kind} aperture search ran to the end of its range")
    t = data["time"]
    ring = data["v(ring_p)"] - data["v(ring_n)"]
    tap = data["v(tap_p)"] - data["v(tap_n)"]
    result = {}
    for kind, direction, centre in (("rise", 1, bounds["low_rise"]), ("fall", -1, bounds["low_fall"])):
        ring_edges = measure.crossings(t, ring, 0.0, direction)
        tap_edges = measure.crossings(t, tap, 0.0, direction)
        if not ring_edges.size or not tap_edges.size:
            raise CharacteriseError(f"no {kind} edge at the ring or the tap in the aperture run")
        tap_edge = tap_edges[np.argmin(np.abs(tap_edges - centre))]
        earlier = ring_edges[ring_edges < tap_edge + 0.5e-9]
        if not earlier.size or abs(tap_edge - centre) > 0.2e-9:
            raise CharacteriseError(f"the {kind} aperture run's edges do not line up")
        result[kind] = float(tap_edge - earlier[-1])
    return result


def regeneration(t, output, edges, levels, period):
    """Time constant and intercept of the resolve time against the input level: t = a - tau*ln(v/1 mV).

    A decision still open after half a period comes out through the next clock phase, about a half period
    late, so it is left out. At ss, 125 C with low resistors the 2 and 4 mV decisions came out at 1.07 ns.
    """
    from .sampler import resolve_time
    times, sizes = [], []
    for edge, level in zip(edges, levels):
        resolved = resolve_time(t, output, edge, 0.95 * period, 1 if level > 0 else -1)
        if resolved < 0.5 * period:
            times.append(resolved)
            sizes.append(abs(level) * 1e3)
    if len(times) < 3:
        raise CharacteriseError(f"only {len(times)} of {len(levels)} decisions resolved inside half a period")
    slope, intercept = np.polyfit(np.log(sizes), times, 1)
    fitted = intercept + slope * np.log(sizes)
    if not slope < 0 or np.max(np.abs(fitted - times)) > 0.15 * np.ptp(times) + 5e-12:
        raise CharacteriseError(f"the resolve times {np.round(np.array(times) * 1e12)} ps do not fall as ln(level)")
    return -slope, intercept


def paired_delays(starts, ends, limit):
    """Delay from the latest start before each end, for every end that has one within limit."""
    delays = []
    for end in ends:
        before = starts[starts < end]
        if before.size and end - before[-1] < limit:
            delays.append(end - before[-1])
    return np.array(delays)


def converter_delay(data, vdd, period):
    """ck500's falling edge after the ring's falling edge, in the sampler circuit."""
    t = data["time"]
    ring_falls = measure.crossings(t, data["v(ring_p)"] - data["v(ring_n)"], 0.0, -1)
    delays = paired_delays(ring_falls, measure.crossings(t, data["v(ck500)"], vdd / 2, -1), period)
    if delays.size < 3 or np.ptp(delays) > 10e-12:
        raise CharacteriseError(f"ck500 fell {delays.size} times after the ring, spread "
                                f"{np.ptp(delays) * 1e12 if delays.size else 0:.0f} ps")
    return float(np.mean(delays))


def word_delays(data, vdd, period):
    """clk250's delay after ck500's falling edge, rising and falling, and the outputs' after clk250's falling edge.

    The model has one delay for both of clk250's edges and takes their mean. Each edge's own delays must agree,
    or the edges were paired with the wrong ck500 edge.
    """
    t = data["time"]
    half = vdd / 2
    ck500_falls = measure.crossings(t, data["v(ck500)"], half, -1)
    clock_delays = []
    for direction in (1, -1):
        edges = measure.crossings(t, data["v(clk250)"], half, direction)
        delays = paired_delays(ck500_falls, edges[edges > WORD_SETTLE], period)
        if delays.size < 2 or np.ptp(delays) > 10e-12:
            raise CharacteriseError(f"clk250 made {delays.size} {'rising' if direction > 0 else 'falling'} edges after "
                                    f"ck500's, spread {np.ptp(delays) * 1e12 if delays.size else 0:.0f} ps")
        clock_delays.append(float(np.mean(delays)))
    clock_falls = measure.crossings(t, data["v(clk250)"], half, -1)
    output_delays = []
    for name in WORD_OUTPUTS:
        changes = measure.crossings(t, data[f"v({name})"], half, 0)
        delays = paired_delays(clock_falls, changes[changes > WORD_SETTLE], period)
        if not delays.size:
            raise CharacteriseError(f"output {name} never changed after clk250 fell")
        output_delays += list(delays)
    output_delays = np.array(output_delays)
    if np.ptp(output_delays) > 150e-12:
        raise CharacteriseError(f"the outputs' delays spread {np.ptp(output_delays) * 1e12:.0f} ps")
    return float(np.mean(clock_delays)), float(np.mean(output_delays)), float(np.ptp(output_delays)), clock_delays


def sampler_params(offsets, sigmas, names, noise, apertures, resolve, halves, words, vdd):
    """The model's sampler and deserializer entries from the sampler decks' measurements."""
    t = resolve["time"]
    ck = resolve["v(ckp)"] - resolve["v(ckn)"]
    tap = resolve["v(tap_p)"] - resolve["v(tap_n)"]
    rises = measure.crossings(t, ck, 0.0, 1)
    falls = measure.crossings(t, ck, 0.0, -1)
    decisions = len(halves) // 2
    if rises.size < decisions or falls.size < decisions:
        raise CharacteriseError("the resolution run's clock made too few edges")
    period = float(np.mean(np.diff(rises)))

    # regeneration of each sampler, the warm-up decision left out, levels read at the tap less the offset
    fits = {}
    outputs = dict(rise=resolve["v(ms_p)"] - resolve["v(ms_n)"], fall=resolve["v(xmsm.mp)"] - resolve["v(xmsm.mn)"])
    for kind, edges in (("rise", rises[1:decisions]), ("fall", falls[1:decisions])):
        levels = np.interp(edges, t, tap) - offsets[kind]["systematic"]
        expected = np.array(halves[2 + (kind == "fall")::2][:len(edges)]) * 1e-3
        if np.any(np.sign(levels) != np.sign(expected)) or np.any(np.abs(levels - expected) > 0.1 * np.abs(expected) + 0.5e-3):
            raise CharacteriseError(f"the {kind} sampler saw {np.round(levels * 1e3, 1)} mV, not {np.round(expected * 1e3, 1)}")
        fits[kind] = regeneration(t, outputs[kind], edges, levels, period)

    # smallest input that resolves within half a period, and the sampler for which it is largest
    smallest_mv = {kind: math.exp((intercept - period / 2) / tau) for kind, (tau, intercept) in fits.items()}
    worst = max(fits, key=lambda kind: smallest_mv[kind])
    converter = converter_delay(resolve, vdd, period)
    divider, output_delay, output_spread, divider_edges = word_delays(words, vdd, period)
    clk250_delay = converter + divider

    copies = [count for _, count in names]
    sigma_mv = {kind: offset_sigma_mv(offsets[kind]["sensitivities"], sigmas, copies) for kind in ("rise", "fall")}
    draws = np.random.default_rng(SAMPLER_OFFSET_SEED).normal(0, 1, 8)
    # The model adds its offset to the input, so a sampler that balances at +v carries -v.
    sampler_offsets = [round(-1e3 * offsets["rise" if k < 4 else "fall"]["systematic"]
                             + sigma_mv["rise" if k < 4 else "fall"] * draws[k], 3) for k in range(8)]
    contributions = {kind: {name + (" and its mirror" if count > 1 else ""): round(1e3 * abs(s) * sigma * math.sqrt(count), 3)
                            for (name, count), s, sigma in zip(names, offsets[kind]["sensitivities"], sigmas)}
                     for kind in ("rise", "fall")}
    check = dict(offset_sigma_mv=sigma_mv, systematic_mv={kind: 1e3 * offsets[kind]["systematic"] for kind in offsets},
                 decision_kick_mv={kind: offsets[kind]["kick_mv"] for kind in offsets},
                 offset_read_ps={kind: offsets[kind]["read_ps"] for kind in offsets}, contributions_mv=contributions,
                 tau_ps={kind: fit[0] * 1e12 for kind, fit in fits.items()},
                 smallest_mv=smallest_mv,
                 aperture_ps={kind: value * 1e12 for kind, value in apertures.items()},
                 clock_period_ps=period * 1e12, ck500_delay_ps=converter * 1e12,
                 clk250_rise_fall_ps=[(converter + value) * 1e12 for value in divider_edges],
                 output_spread_ps=output_spread * 1e12)
    log(f"samplers: offset sigma {sigma_mv['rise']:.2f} and {sigma_mv['fall']:.2f} mV, noise {noise * 1e3:.3f} mV rms, "
        f"tau {fits['rise'][0] * 1e12:.1f} and {fits['fall'][0] * 1e12:.1f} ps, aperture "
        f"{apertures['rise'] * 1e12:.1f} and {apertures['fall'] * 1e12:.1f} ps, clk250 {clk250_delay * 1e12:.0f} ps, "
        f"outputs {output_delay * 1e12:.0f} ps")
    return dict(sampler_offset_mv=sampler_offsets, sampler_noise_mv=noise * 1e3,
                sampler_tau_ps=fits[worst][0] * 1e12, sampler_smallest_mv=smallest_mv[worst],
                sampler_aperture_ps=0.5 * (apertures["rise"] + apertures["fall"]) * 1e12,
                clk250_delay_ps=clk250_delay * 1e12, output_delay_ps=output_delay * 1e12, sampler_check=check)


SAMPLER_OFFSET_SEED = 11


def sampler_window_ps(tau_ps, smallest_mv, tap_swing_mv):
    """The model's regeneration window: a decision from below tap_swing*exp(-window/tau) is a coin toss, so the
    window puts that bound at the smallest input that the transistors resolve inside half a period."""
    if not (tau_ps > 0 and smallest_mv > 0 and tap_swing_mv > smallest_mv):
        raise CharacteriseError(f"no regeneration window from tau {tau_ps} ps, {smallest_mv} mV and a {tap_swing_mv} mV swing")
    return tau_ps * math.log(tap_swing_mv / smallest_mv)


def make(folder):
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def characterise(corner, temperatures=()):
    """Measure the model's parameters at one corner and write model.params in its folder, and the ring's table at
    each of temperatures, by temperature in ring_drift."""
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs_before = dict(spice.CPU_SECONDS)
    started = time.time()

    def ring_and_line():
        currents = bias_block(corner, make(folder / "char_bias"))
        points = ring_block(corner, make(folder / "char_ring"), currents)
        line = line_block(corner, make(folder / "char_line"), target_code(points, currents))
        check = line.pop("line_check")
        line["line_check"] = check
        table = ring_params(points, currents, pin=(tuple(check["code"]), check["ring_mhz"]))

        # ring jitter from the cells' noise, at the line bench's code and from its transient
        jitter = ring_noise.ring_jitter(corner, make(folder / "char_ring_noise"), tuple(check["code"]),
                                        table["ring_mhz"], folder / "char_line" / "line.txt",
                                        slew_window=(LINE_START, VBP_STEP_AT))
        return {**table, **line, **jitter}

    with ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(ring_and_line), pool.submit(ctle_block, corner, make(folder / "char_ctle")),
                   pool.submit(sampler_block, corner, make(folder / "char_sampler"))]
        drifts = {temperature: pool.submit(temperature_points, corner,
                                           make(folder / f"char_{temperature_label(temperature)}"), temperature)
                  for temperature in temperatures}
        results = [future.result() for future in futures]
        drift_points = {temperature: future.result() for temperature, future in drifts.items()}

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    params = dict(corner=corner.name)
    for result in results:
        params.update(result)
    params["sampler_window_ps"] = sampler_window_ps(params["sampler_tau_ps"], params.pop("sampler_smallest_mv"),
                                                    params["tap_swing_mv"])
    path = model_params.write(folder / "model.params", params)

    # the ring at the other temperatures
    params["ring_drift"], params["ring_drift_check"] = {}, {}
    pin_code = tuple(params["line_check"]["code"])
    for temperature, (points, currents) in drift_points.items():
        table = temperature_table(points, currents, params["ring_check"])
        params["ring_drift"][temperature] = table["ring_mhz"]
        params["ring_drift_check"][temperature_label(temperature)] = dict(temperature=temperature, **table["ring_check"])
        moved = table["ring_mhz"][pin_code] / params["ring_mhz"][pin_code] - 1
        log(f"ring at {temperature:g} C: {table['ring_mhz'][pin_code]:.2f} MHz at band {pin_code[0]} fine {pin_code[1]}, "
            f"{moved * 100:+.2f} % from the corner's")

    checks = {key: value for key, value in params.items() if key.endswith("_check")}
    blocks = {name: round(seconds - runs_before.get(name, 0.0), 1) for name, seconds in spice.CPU_SECONDS.items()
              if seconds > runs_before.get(name, 0.0)}
    (folder / "characterise.json").write_text(json.dumps(dict(cpu_s=cpu_s, cpu_s_blocks=blocks,
                                                              wall_s=time.time() - started, **checks),
                                                         indent=1, default=str))
    log(f"characterised {corner.name} in {cpu_s:.0f} CPU s ({', '.join(f'{name} {value:.0f}' for name, value in blocks.items())}): {path}")
    params["char_cpu_s"] = cpu_s
    drift_runs = [f"{block}_{temperature_label(temperature)}" for temperature in temperatures for block in ("bias", "ring")]
    params["drift_char_cpu_s"] = sum(blocks[name] for name in drift_runs)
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
