"""Ring oscillator: frequency at many codes from one stepped transient, and the ring bench."""

import re
from pathlib import Path

import numpy as np

from . import spice, waves
from .measure import crossings

ROOT = spice.ROOT
SLICE = ROOT / "spice" / "rx_slice.sp"

# rx_slice without the pad, the equaliser and the deserializer
DROPPED = ("rx_pad", "ctle", "deserializer")
SAMPLING = ("sampler", "sampler_msm", "cml_latch", "cml2cmos")
PORTS = ("ctp ctn iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd vss")

# five latch clock pairs a tap, 8 um lvt a side each, about 50 fF a side
CLOCK_PAIRS = [[f"ck{tap}p", f"ck{tap}n"] for tap in range(4)]
CLOCK_LOAD = [f"xclock_load{tap}{side} ck{tap}{side} vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5"
              for tap in range(4) for side in "pn"]

EDGE = 100e-12          # code bits and start move on 100 ps ramps
SUPPLY_RAMP = 1e-9
RELEASE = 5e-9          # start falls once the bias has settled
STARTUP = 12e-9         # first segment, from the release to its window
SETTLE = 10e-9          # from a code change to its window
WINDOW = 8e-9
MAX_STEP = "10p"        # the lane's own step, so both read the same ring
LEAST_CROSSINGS = 4     # one and a half cycles
LEAST_SWING = 0.3       # differential volts peak to peak
PERIOD_SPREAD = 0.01    # every cycle of a window within 1 % of its mean


class RingError(RuntimeError):
    pass


# Ring slice deck

def slice_subcircuit(text=None, clock_load="equal"):
    """rx_slice's body with the pad, CTLE and deserializer taken out, as subcircuit ring_slice.

    With clock_load "full" the samplers and converters stay as they are in the slice. With "equal" the
    samplers and the data converters give way to kit capacitors that carry the twenty latch clock pairs'
    charge, and the clock converter stays; the ring then runs three times faster in ngspice and within
    10 ppm of the full load. Wire estimates on nets that no kept instance reaches go too.
    """
    if clock_load not in ("equal", "full"):
        raise ValueError(f"clock_load is 'equal' or 'full', not {clock_load!r}")
    text = SLICE.read_text() if text is None else text
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())

    body = None
    for line in lines:
        if re.match(r"\.subckt\s+rx_slice\b", line, re.I):
            body = []
        elif body is not None and re.match(r"\.ends\b", line, re.I):
            break
        elif body is not None:
            body.append(line)
    else:
        raise RingError("no complete rx_slice subcircuit in the slice netlist")

    kept, wires, used = [], [], set()
    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].lower()
        if kind == "x":
            cell = words[-1].lower()
            if cell in DROPPED:
                continue
            if clock_load == "equal" and cell in SAMPLING and words[1:3] not in CLOCK_PAIRS:
                continue
            kept.append(" ".join(words))
            used.update(words[1:-1])
        elif kind == "c":
            wires.append(words)
        else:
            raise RingError(f"unexpected card in rx_slice: {line}")
    if not any(line.split()[-1] == "delay_ring" for line in kept):
        raise RingError("rx_slice holds no delay_ring instance")
    used.update(PORTS.split())
    kept += [" ".join(words) for words in wires if words[1] in used and words[2] in used]
    if clock_load == "equal":
        kept += CLOCK_LOAD
    return "\n".join([f".subckt ring_slice {PORTS}", *kept, ".ends ring_slice"])


def code_bits(band, fine):
    if not (0 <= band < 16 and 0 <= fine < 256):
        raise ValueError(f"code band {band} fine {fine} is out of range")
    bits = {f"band{k}": band >> k & 1 for k in range(4)}
    bits.update({f"fine{k}": fine >> k & 1 for k in range(8)})
    return bits


def schedule(count, startup=STARTUP, settle=SETTLE, window=WINDOW, release=RELEASE):
    """Code change times, measurement windows and the stop time of a stepped run.

    settle is one time for every change or a list with one time a code (the first is not used).
    """
    settles = [settle] * count if np.isscalar(settle) else list(settle)
    if len(settles) != count:
        raise ValueError(f"{len(settles)} settle times for {count} codes")
    changes, windows = [0.0], []
    end = release + startup + window
    windows.append((end - window, end))
    for wait in settles[1:]:
        changes.append(end)
        end += wait + window
        windows.append((end - window, end))
    return changes, windows, end


def pwl(name, node, points):
    body = " ".join(f"{time:.6e} {volts:.4g}" for time, volts in points)
    return f"{name} {node} 0 pwl({body})"


def code_sources(codes, changes, vdd):
    """One PWL source a code bit, moving on a ramp at each change time where that bit changes."""
    lines = []
    for bit in code_bits(0, 0):
        levels = [code_bits(*code)[bit] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for time, before, after in zip(changes[1:], levels, levels[1:]):
            if before != after:
                points += [(time, before), (time + EDGE, after)]
        lines.append(pwl(f"v{bit}", bit, points))
    return "\n".join(lines)


DECK = """\
* Ring frequency over a list of codes, one stepped transient
.include @HEADER@
.include @NETLIST@
.include @SLICE@
.options klu @OPTIONS@

@SUPPLY@
iref vdd iref dc 50u
@CODES@
@START@

* line input held still through 50 ohm a side
vinp inp_src 0 dc '@VDD@-0.15'
vinn inn_src 0 dc '@VDD@-0.35'
rinp inp_src inp 50
rinn inn_src inn 50

xslice inp inn iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 start vdd 0 ring_slice
@EXTRA@

.control
set wr_singlescale
set wr_vecnames
save v(xslice.rkp) v(xslice.rkn) @SAVES@
tran 2p @STOP@ 0 @MAX_STEP@ @UIC@
let clock = v(xslice.rkp)-v(xslice.rkn)
wrdata @WAVES@ clock @SAVES@
quit
.endc
.end
"""


def stepped_run(header, netlist, folder, vdd, codes, name, saves=(), extra="", start=None, release=RELEASE,
                startup=STARTUP, settle=SETTLE, window=WINDOW, max_step=MAX_STEP, uic=False, clock_load="equal",
                supplies=None, options="", minutes=20):
    """Run the stepped transient; return the waveforms (clock and saves) and the measurement windows.

    supplies gives vdd for each code's segment (default: vdd throughout); the code bits stay at vdd.
    """
    codes = [tuple(code) for code in codes]
    if not codes:
        raise ValueError("no codes to sweep")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    slice_path = folder / f"{name}_slice.sp"
    slice_path.write_text(slice_subcircuit(clock_load=clock_load) + "\n")
    changes, windows, stop = schedule(len(codes), startup, settle, window, release)
    if start is None:
        start = pwl("vstart", "start", [(0, vdd), (release, vdd), (release + EDGE, 0)])
    if supplies is None:
        supply = f"vdd vdd 0 dc {vdd}"
    else:
        if len(supplies) != len(codes):
            raise ValueError(f"{len(supplies)} supplies for {len(codes)} codes")
        points = [(0.0, supplies[0])]
        for time, before, after in zip(changes[1:], supplies, supplies[1:]):
            if before != after:
                points += [(time, before), (time + SUPPLY_RAMP, after)]
        supply = pwl("vdd", "vdd", points)
    waves_path = folder / f"{name}.txt"
    deck = spice.fill(DECK, header=header, netlist=netlist, slice=slice_path, vdd=vdd, supply=supply,
                      options=options,
                      codes=code_sources(codes, changes, vdd), start=start, extra=extra,
                      saves=" ".join(saves), stop=spice.stop_time(stop), max_step=max_step,
                      uic="uic" if uic else "", waves=waves_path)
    spice.run(deck, folder, name, minutes=minutes)
    data = waves.read_wrdata(waves_path, ["clock", *saves], repeated_times=True)
    return data, windows


def window_mhz(t, v, start, stop):
    """Ring frequency in one window from a straight-line fit of its zero crossings, both directions.

    Fails on a window with too few cycles, too little swing or uneven cycles, which is what a ring
    still settling, a mode other than the fundamental or a garbled trace looks like.
    """
    t, v = waves.check_trace(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is outside the trace")
    where = f"in {start * 1e9:.1f} to {stop * 1e9:.1f} ns"
    inside = (t >= start) & (t <= stop)
    swing = np.ptp(v[inside]) if inside.any() else 0.0
    if swing < LEAST_SWING:
        raise ValueError(f"swing {swing * 1e3:.0f} mVppd {where}")
    times = crossings(t, v, 0.0, 0)
    times = times[(times >= start) & (times <= stop)]
    if times.size < LEAST_CROSSINGS:
        raise ValueError(f"{times.size} crossings {where}, at least {LEAST_CROSSINGS} are needed")

    # full periods, so that a duty-cycle error does not read as spread
    periods = times[2:] - times[:-2]
    mean = periods.mean()
    if np.max(np.abs(periods / mean - 1)) > PERIOD_SPREAD:
        raise ValueError(f"cycles {where} spread {periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps")
    half = np.polyfit(np.arange(times.size), times, 1)[0]
    return 0.5e-6 / half


def sweep(header, netlist, folder, vdd, codes, name, **options):
    """Ring frequency in MHz at each (band, fine) of codes, from one stepped transient in one ngspice start.

    The ring sits in rx_slice's own surroundings: bias, delay_ring, clock_buffer and the samplers'
    clock pairs. Options: startup, settle and window (seconds), max_step, minutes.
    """
    data, windows = stepped_run(header, netlist, folder, vdd, codes, name, **options)
    return [window_mhz(data["time"], data["clock"], *window) for window in windows]


# vbp settling

SETTLE_TOLERANCE = 0.01
LEAST_STEP = 20e-6      # volts; a smaller step is lost in the solver's tolerance


def settling_time(t, v, change, end, tolerance=SETTLE_TOLERANCE, average=1e-9):
    """Time from a step at change until v stays within tolerance of the step from its final value.

    The levels before and after are the means over the last `average` seconds before change and end.
    A trace that is still moving in its last 2 ns, or a step too small to read, fails.
    """
    t, v = waves.check_trace(t, v)
    if not (t[0] <= change - average and change < end - 2 * average and end <= t[-1]):
        raise ValueError(f"step at {change:.4g} s to {end:.4g} s does not fit the trace")
    before = v[(t >= change - average) & (t <= change)].mean()
    after = v[(t >= end - average) & (t <= end)].mean()
    step = after - before
    if abs(step) < LEAST_STEP:
        raise ValueError(f"step of {step * 1e6:.1f} uV at {change * 1e9:.1f} ns is too small to time")
    drift = v[(t >= end - 2e-9 - average) & (t <= end - 2e-9)].mean() - after
    if abs(drift) > tolerance * abs(step):
        raise ValueError(f"not settled within {tolerance:.0%} by {end * 1e9:.1f} ns, still moving")
    span = (t > change) & (t <= end)
    outside = np.flatnonzero(np.abs(v[span] - after) > tolerance * abs(step))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times, values = t[span], v[span]
    if last + 1 >= times.size or times[last] > end - 2e-9:
        raise ValueError(f"not settled within {tolerance:.0%} by {end * 1e9:.1f} ns")

    # interpolate where the trace enters the band for good
    edge = after + np.sign(values[last] - after) * tolerance * abs(step)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - change


# Fine DAC steps

DAC_DECK = """\
* Fine DAC: the current of one delay-cell tail at every fine code, operating points
.include @HEADER@
.include @NETLIST@
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@

xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias

* one ring tail, its drain held where the running cell keeps it
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
vtail tail 0 dc 0.45

.control
@STEPS@
quit
.endc
.end
"""


def dac_currents(header, netlist, folder, vdd, band, name, minutes=10):
    """Tail current in amperes at fine codes 0 to 255 of one band, one operating point a code."""
    folder = Path(folder).resolve()
    steps = []
    previous = None
    for fine in range(256):
        bits = code_bits(band, fine)
        for bit, level in bits.items():
            if previous is None or previous[bit] != level:
                steps.append(f"alter v{bit} dc={level * vdd}")
        previous = bits
        steps += ["op", "print i(vtail)", "destroy all"]
    codes = "\n".join(f"v{bit} {bit} 0 dc {level * vdd}" for bit, level in code_bits(band, 0).items())
    text = spice.run(spice.fill(DAC_DECK, header=header, netlist=netlist, vdd=vdd, codes=codes,
                                steps="\n".join(steps)), folder, name, minutes=minutes)
    values = [abs(float(value)) for value in re.findall(r"^i\(vtail\)\s*=\s*(\S+)", text, re.M)]
    if len(values) != 256:
        raise RingError(f"{len(values)} of 256 operating points printed in {folder / name}.log")
    return np.array(values)


def dac_steps(currents):
    """Largest and smallest fine step against the mean step, from the current at every code."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 3 or not np.all(np.isfinite(currents)):
        raise ValueError("the fine DAC needs a finite current at three codes or more")
    steps = np.diff(currents)
    mean = (currents[-1] - currents[0]) / steps.size
    if mean <= 0:
        raise ValueError("the fine DAC current does not rise from its first code to its last")
    return steps.max() / mean, steps.min() / mean


# Band coverage

def band_figures(lows, highs, span=(400.0, 600.0)):
    """Lowest and highest frequency, and the widest gap inside span that no band reaches (0 if none)."""
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.shape != highs.shape or lows.size == 0 or not np.all(np.isfinite(lows) & np.isfinite(highs)):
        raise ValueError("every band needs a finite lowest and highest frequency")
    if np.any(highs <= lows):
        raise ValueError("a band's highest frequency is not above its lowest")
    gap, reached = 0.0, span[0]
    for low, high in sorted(zip(lows, highs)):
        if low > reached:
            gap = max(gap, min(low, span[1]) - reached)
        reached = max(reached, high)
        if reached >= span[1]:
            break
    gap = max(gap, span[1] - reached)
    return float(lows.min()), float(highs.max()), max(gap, 0.0)


def lsb_ppm(lows, highs, target=500.0):
    """Mean fine LSB in ppm of the target for every band whose fine range holds the target."""
    values = [(high - low) / 255 / target * 1e6 for low, high in zip(lows, highs) if low <= target <= high]
    if not values:
        raise ValueError(f"no band reaches {target:.0f} MHz")
    return values


# Replica loop

# The loop is opened at the sense pair's gate, where the replica stages' output meets a gate alone.
PROBE_SUBCKT = "swing_replica"
PROBE_DEVICE = "xsense"
PROBE_NET = "sense"
REPLICA_INSTANCE = "xreplica"
LOOP_NETS = ("sense", "mirror", "amp", "comp", "common")
LOOP_BANDS = (0, 4, 8, 15)
LOOP_FINES = (0, 255)
SWING_BANDS = (0, 15)
AC_SWEEP = "dec 40 1e5 3e10"


def tian_loop_gain(tv, ti):
    """Loop gain from a voltage and a current injection at one break (Middlebrook's combination).

    tv is -v(driver side)/v(load side) with the voltage source injecting, ti is -i(driver side)/i(load side)
    with the current source injecting. Negative feedback reads as a positive real loop gain at DC.
    """
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.ndim != 1 or tv.size < 2 or not np.all(np.isfinite(tv) & np.isfinite(ti)):
        raise ValueError("the two injections need finite values at the same frequencies")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, crossover in Hz) of a loop gain that is positive and above 1 at its first point.

    The phase is unwrapped from the first point, and the margin is taken at the first fall through 0 dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("frequency and loop gain need the same length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain)) and np.all(np.diff(frequency) > 0)):
        raise ValueError("frequencies must be finite and rising, and the gain finite")
    if abs(gain[0]) <= 1:
        raise ValueError(f"loop gain {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz is not above 1")
    if gain[0].real <= 0:
        raise ValueError("the loop gain at its first point is not positive, so the loop is not negative feedback")
    magnitude = np.log(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    below = np.flatnonzero(magnitude <= 0)
    if below.size == 0:
        raise ValueError(f"loop gain is still {abs(gain[-1]):.3g} at {frequency[-1]:.3g} Hz")
    last = below[0]
    fraction = magnitude[last - 1] / (magnitude[last - 1] - magnitude[last])
    log_f = np.log(frequency[last - 1]) + fraction * (np.log(frequency[last]) - np.log(frequency[last - 1]))
    angle = phase[last - 1] + fraction * (phase[last] - phase[last - 1])
    return 180.0 + np.degrees(angle), float(np.exp(log_f))


def worst_margin(margins):
    """(key, margin) of the smallest phase margin in {key: (margin, crossover)}."""
    if not margins:
        raise ValueError("no phase margins to compare")
    key = min(margins, key=lambda name: margins[name][0])
    return key, margins[key][0]


def worst_error(errors):
    """The error of largest magnitude, with its sign, from {key: error}."""
    if not errors:
        raise ValueError("no swing errors to compare")
    values = np.array(list(errors.values()), dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a swing error is not finite")
    return float(values[np.argmax(np.abs(values))])


def read_complex(path):
    """(frequency, values) from a wrdata file of one complex vector (frequency, real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ac file at {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or rows[0][0].lower() != "frequency":
        raise ValueError(f"{path} has no frequency header and two rows")
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 3:
        raise ValueError(f"{path} is not one complex vector against frequency")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def probe_schematic(text, caps, suffix="_probe"):
    """The schematic of delay_ring, every subcircuit renamed with suffix, opened at the sense pair's gate.

    The replica's sense net and the gate come out as two more ports (probe_out, probe_in) of delay_ring and
    swing_replica. caps maps a net of the extraction to its capacitance: each swing_replica net gets that
    of xreplica_NET, and each delay_ring net its own, as a capacitor to vss.
    """
    from .netlist import logical_lines

    lines = logical_lines(text)
    names = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    for needed in ("delay_ring", PROBE_SUBCKT):
        if needed not in names:
            raise RingError(f"the schematic defines no {needed}")
    out, current, nets, outside, opened, placed = [], None, {}, {}, 0, 0
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            ports = words[2:]
            outside[current] = {port.lower() for port in ports}
            if current in (PROBE_SUBCKT, "delay_ring"):
                ports += ["probe_out", "probe_in"] if current == "delay_ring" else [PROBE_NET, "probe_in"]
            nets[current] = set()
            out.append(" ".join([".subckt", current + suffix, *ports]))
            continue
        if head == ".ends":
            if current == PROBE_SUBCKT:
                out += wire_cards(nets[current] - outside[current] - {"probe_in"}, caps, REPLICA_INSTANCE + "_", LOOP_NETS)
            elif current == "delay_ring":
                out += wire_cards(nets[current] - {"probe_out", "probe_in"}, caps, "", ("vbp",))
            out.append(line)
            current = None
            continue
        if current is None or head.startswith("."):
            out.append(line)
            continue
        params = [word for word in words if "=" in word]
        plain = [word for word in words if "=" not in word]
        if head[0] == "x" and plain[-1].lower() in names:
            model = plain[-1].lower()
            nodes = plain[1:-1]
            if current == "delay_ring" and model == PROBE_SUBCKT:
                nodes += ["probe_out", "probe_in"]
                placed += 1
            plain = [plain[0], *nodes, model + suffix]
        elif current == PROBE_SUBCKT and head == PROBE_DEVICE:
            if plain[2].lower() != PROBE_NET:
                raise RingError(f"{PROBE_DEVICE}'s gate is {plain[2]}, not {PROBE_NET}")
            plain[2] = "probe_in"
            opened += 1
        if current in (PROBE_SUBCKT, "delay_ring"):
            if head[0] != "x":
                raise RingError(f"{PROBE_SUBCKT} and delay_ring hold subcircuit cards only, not {plain[0]}")
            nets[current].update(node.lower() for node in plain[1:-1])
        out.append(" ".join(plain + params))
    if opened != 1 or placed != 1:
        raise RingError(f"the loop was opened {opened} times and the replica placed {placed} times, not once")
    return "\n".join(out) + "\n"


def wire_cards(nets, caps, prefix, required=()):
    """Capacitors to vss carrying the extraction's capacitance of each net that it holds.

    A required net missing from the extraction fails, since the layout would then not be the schematic.
    """
    cards = []
    for net in sorted(nets - {"vdd", "vss", "0"}):
        key = prefix + net
        if key in caps:
            cards.append(f"cwire_{net} {net} vss {caps[key]:.4e}")
        elif net in required:
            raise RingError(f"the extraction has no capacitance on {key}")
    return cards


LOOP_DECK = """\
* Replica loop gain at several codes, a voltage and a current injection at the sense pair's gate
.include @HEADER@
.include @NETLIST@
.include @PROBE@
.options klu @OPTIONS@

vdd vdd 0 dc @VDD@
iref vdd iref dc 50u
@CODES@
vstart start 0 dc @VDD@

* line input held still through 50 ohm a side
vinp inp_src 0 dc '@VDD@-0.15'
vinn inn_src 0 dc '@VDD@-0.35'
rinp inp_src inp 50
rinn inn_src inn 50

xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbn_ctle vbn_buf vbn_smp vbn_clk vcm vdd 0 bias
xline inp inn t0p t0n t1p t1n t2p t2n t3p t3n rkp rkn vbn vbn_buf start vdd 0 probe_out probe_in delay_ring_probe
vprobe probe_out probe_in dc 0 ac 0
iprobe 0 probe_in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
@STEPS@
quit
.endc
.end
"""


def loop_steps(codes, folder, vdd):
    steps, previous = [], None
    for band, fine in codes:
        bits = code_bits(band, fine)
        for bit, level in bits.items():
            if previous is None or previous[bit] != level:
                steps.append(f"alter v{bit} dc={level * vdd}")
        previous = bits
        tag = f"b{band}_f{fine}"
        steps += ["op", f"echo replica {tag}", "print v(probe_out) v(xline.xreplica.ref)",
                  "alter vprobe acmag=1", "alter iprobe acmag=0", f"ac {AC_SWEEP}",
                  "let tv = -v(probe_out)/v(probe_in)", f"wrdata {folder / (tag + '_tv.txt')} tv",
                  "alter vprobe acmag=0", "alter iprobe acmag=1", f"ac {AC_SWEEP}",
                  "let ti = -i(vprobe)/(i(vprobe)+1)", f"wrdata {folder / (tag + '_ti.txt')} ti",
                  "destroy all"]
    return "\n".join(steps)


def extraction_caps(netlist_path):
    """{net: farads} of the extracted delay_ring in the bench's netlist."""
    from . import wire_caps

    text = Path(netlist_path).read_text()
    match = re.search(r"^\.subckt\s+delay_ring\b.*?^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise RingError(f"{netlist_path} holds no delay_ring subcircuit")
    try:
        return wire_caps.totals(match.group(0))
    except ValueError as error:
        raise RingError(f"the loop probe needs the drawn block's extraction, and {netlist_path}'s delay_ring "
                        f"gives none: {error}") from None


def replica_loop(header, netlist, folder, vdd, codes, name="replica_loop", caps=None, schematic=None, minutes=10):
    """Phase margin, crossover and swing error of the replica loop at each (band, fine) in one ngspice start.

    Returns {code: (margin degrees, crossover Hz)} and {code: swing error}, the error being the replica's
    swing against vdd/6, as a fraction.
    """
    folder = Path(folder).resolve() / name
    folder.mkdir(parents=True, exist_ok=True)
    caps = extraction_caps(netlist) if caps is None else caps
    probe = folder / "delay_ring_probe.sp"
    schematic = (ROOT / "spice" / "delay_ring.sp").read_text() if schematic is None else schematic
    probe.write_text(probe_schematic(schematic, caps))
    sources = "\n".join(f"v{bit} {bit} 0 dc {level * vdd}" for bit, level in code_bits(*codes[0]).items())
    text = spice.run(spice.fill(LOOP_DECK, header=header, netlist=netlist, probe=probe, vdd=vdd, options="",
                                codes=sources, steps=loop_steps(codes, folder, vdd)), folder, name, minutes=minutes)
    margins, errors = {}, {}
    for band, fine in codes:
        tag = f"b{band}_f{fine}"
        found = re.search(rf"^replica {tag}\s*\n\s*v\(probe_out\)\s*=\s*(\S+)\s*\n\s*v\(xline\.xreplica\.ref\)\s*=\s*(\S+)",
                          text, re.M)
        if not found:
            raise RingError(f"no operating point printed for band {band} fine {fine} in {folder / name}.log")
        errors[(band, fine)] = swing_error(float(found[1]), vdd)
        frequency, tv = read_complex(folder / f"{tag}_tv.txt")
        other, ti = read_complex(folder / f"{tag}_ti.txt")
        if not np.array_equal(frequency, other):
            raise RingError(f"the two injections at band {band} fine {fine} are on different frequencies")
        margins[(band, fine)] = phase_margin(frequency, tian_loop_gain(tv, ti))
    return margins, errors


def swing_error(sense, vdd):
    """(swing - vdd/6)/(vdd/6), the swing being vdd less the replica's sense node."""
    if not (np.isfinite(sense) and np.isfinite(vdd) and 0 < sense < vdd):
        raise ValueError(f"sense node at {sense} V is not inside the supply of {vdd} V")
    return ((vdd - sense) - vdd / 6) / (vdd / 6)


# Ring bench

SPREAD = 0.06           # design bound on the ring's 3-sigma mismatch spread at one code
SPREAD_CODE = (8, 64)
PUSH_CODE = (8, 128)
PUSH_SUPPLIES = (1.71, 1.80, 1.89)
# A band step kicks the iref gate line, and its 4 ns recovery still leaves about 400 ppm at 16 ns at
# ss, 125 C. A fine step alone is within about 100 ppm at 8 ns.
BAND_SETTLE = 16e-9
FINE_SETTLE = 8e-9
# 15 ps reads the ring 0.02 to 0.15 % below the lane's 10 ps and the LSB within 1 %, in a third fewer steps
BAND_STEP = "15p"
SETTLE_BAND = 8          # fine DAC steps are taken here
SETTLE_STEPS = ((0, 16), (120, 136), (239, 255))
THIRD_CODE = (0, 0)
# cell output signs with three sign changes around the crossed loop
THIRD_SIGNS = (1, 1, 1, -1, -1, -1, 1, 1)
RING_NODES = ("r0", "r1", "r2", "r3", "r4", "r5", "r6", "clk")
TIGHT = "reltol=1e-6 vntol=1e-10 abstol=1e-15"


def settling_codes(bands):
    """Codes for the vbp steps at each band: each step's start code is held for two segments first."""
    codes, steps = [], []
    for band in bands:
        for low, high in SETTLE_STEPS:
            codes += [(band, low), (band, low)]
            steps.append(len(codes))
            codes.append((band, high))
            steps.append(len(codes))
            codes.append((band, low))
    return codes, steps


def lock_bands(lows, highs, target=500.0, spread=SPREAD):
    """Bands whose fine range reaches the target for a ring off by up to the spread either way.

    A part whose ring runs a factor (1 + s) from the typical, with |s| at most spread, locks in a band
    whose typical range meets target/(1 + spread) to target/(1 - spread).
    """
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.shape != highs.shape or lows.ndim != 1 or lows.size == 0:
        raise ValueError("every band needs a lowest and a highest frequency")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs)) and np.all(highs > lows)):
        raise ValueError("a band's range is not finite and rising")
    if not 0 <= spread < 1:
        raise ValueError(f"spread {spread} is not a fraction")
    bottom, top = target / (1 + spread), target / (1 - spread)
    bands = [band for band, (low, high) in enumerate(zip(lows, highs)) if low <= top and high >= bottom]
    if not bands:
        raise ValueError(f"no band reaches {bottom:.1f} to {top:.1f} MHz")
    return bands


def mission_mhz(lows, highs, target=500.0, spread=SPREAD):
    """Highest ring at fine 255 that a part can run once its band is chosen, the logic's mission clock.

    A part whose ring runs a factor k from the typical (|k - 1| at most spread) can be given band b only if
    k·f0(b) is at most target, so its top is f255(b)·min(1 + spread, target/f0(b)), taken over lock_bands.
    """
    bands = lock_bands(lows, highs, target, spread)
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    tops = {band: highs[band] * min(1 + spread, target / lows[band]) for band in bands}
    band = max(tops, key=tops.get)
    return tops[band], band


def third_mode_ic(vdd, swing=0.3):
    lines = []
    for node, sign in zip(RING_NODES, THIRD_SIGNS):
        high, low = (f"{node}p", f"{node}n") if sign > 0 else (f"{node}n", f"{node}p")
        prefix = "xslice." if node == "clk" else "xslice.xline."
        high, low = (("xslice.rk" + name[3:]) if node == "clk" else prefix + name for name in (high, low))
        lines.append(f".ic v({high})={vdd:.4f} v({low})={vdd - swing:.4f}")
    return "\n".join(lines)


def band_pairs(bands):
    """Each band's lowest then highest code."""
    return [(band, fine) for band in bands for fine in (0, 255)]


def settle_times(codes, supplies=None):
    """A band or supply change settles for BAND_SETTLE, a fine-only change for FINE_SETTLE."""
    supplies = [None] * len(codes) if supplies is None else supplies
    times = [0.0]
    for (before, after), (old, new) in zip(zip(codes, codes[1:]), zip(supplies, supplies[1:])):
        times.append(BAND_SETTLE if before[0] != after[0] or old != new else FINE_SETTLE)
    return times


def log(message):
    import sys

    print(message, file=sys.stderr, flush=True)


def ring_bench(corner, jobs):
    from concurrent.futures import ThreadPoolExecutor

    header, netlist, folder, vdd = corner.header, corner.netlist, corner.folder, corner.vdd
    low_half = band_pairs(range(8))
    high_half = band_pairs(range(8, 16))
    push = [PUSH_CODE] * len(PUSH_SUPPLIES)
    high_supplies = [vdd] * len(high_half) + list(PUSH_SUPPLIES)
    loop_codes = [(band, fine) for band in LOOP_BANDS for fine in LOOP_FINES]

    # 8 ns windows hold four crossings of a 250 MHz ring
    def bands_low():
        return sweep(header, netlist, folder, vdd, low_half, "bands_low", settle=settle_times(low_half),
                     window=8e-9, max_step=BAND_STEP)

    def bands_high():
        return sweep(header, netlist, folder, vdd, high_half + push, "bands_high", supplies=high_supplies,
                     settle=settle_times(high_half + push, high_supplies), window=5e-9, max_step=BAND_STEP)

    def settling(bands):
        codes, steps = settling_codes(bands)
        data, windows = stepped_run(header, netlist, folder, vdd, codes, "vbp_steps",
                                    saves=("v(xslice.xline.vbp)",), start=f"vstart start 0 dc {vdd}",
                                    startup=10e-9, settle=12e-9, window=2e-9, max_step="50p", options=TIGHT)
        changes, _, _ = schedule(len(codes), 10e-9, 12e-9, 2e-9)
        times = []
        for k in steps:
            try:
                times.append(settling_time(data["time"], data["v(xslice.xline.vbp)"], changes[k], windows[k][1]))
            except ValueError as error:
                # A step still moving at its window's end reads as the whole segment, which fails the row
                # and leaves the ring's other figures standing.
                if "not settled" not in str(error):
                    raise
                log(f"ring: vbp step from {codes[k - 1]} to {codes[k]}: {error}")
                times.append(windows[k][1] - changes[k])
        return times

    def third_mode():
        data, windows = stepped_run(header, netlist, folder, vdd, [THIRD_CODE], "third_mode",
                                    start="vstart start 0 dc 0", extra=third_mode_ic(vdd), release=0.0,
                                    startup=40e-9, window=8e-9, max_step=BAND_STEP)
        t, clock = data["time"], data["clock"]
        final = window_mhz(t, clock, *windows[0])
        rising = crossings(t, clock, 0.0, +1)
        periods = np.diff(rising)
        off = np.flatnonzero(np.abs(periods * final * 1e6 - 1) > 0.01)
        settled = rising[off[-1] + 1] if off.size else rising[0]
        return clock[0], settled, final

    def dac():
        return dac_steps(dac_currents(header, netlist, folder, vdd, SETTLE_BAND, "fine_dac"))

    def loop():
        return replica_loop(header, netlist, folder, vdd, loop_codes)

    # The settling bands come from the band sweeps, so that run is queued once both are in.
    with ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(job) for name, job in (("bands_low", bands_low), ("bands_high", bands_high),
                                                            ("third", third_mode), ("dac", dac), ("loop", loop))}
        frequencies = futures["bands_low"].result() + futures["bands_high"].result()[:len(high_half)]
        lows, highs = frequencies[0::2], frequencies[1::2]
        bands = lock_bands(lows, highs)
        log(f"ring: vbp settling at bands {' '.join(str(band) for band in bands)}, those whose fine range meets "
            f"{500 / (1 + SPREAD):.1f} to {500 / (1 - SPREAD):.1f} MHz")
        futures["settling"] = pool.submit(settling, bands)
        results = {name: future.result() for name, future in futures.items()}

    pushed = results["bands_high"][len(high_half):]
    lowest, highest, gap = band_figures(lows, highs)
    lsbs = lsb_ppm(lows, highs)
    mission, mission_band = mission_mhz(lows, highs)
    step_max, step_min = results["dac"]
    seeded, settled, end_mhz = results["third"]
    if abs(seeded - THIRD_SIGNS[-1] * 0.3) > 0.03:
        raise RingError(f"the seeded ring began at {seeded:.3f} V on the clock, not at its seed")
    margins, errors = results["loop"]
    worst_code, worst_pm = worst_margin(margins)
    swing = {code: error for code, error in errors.items() if code[0] in SWING_BANDS}

    figures = {"lowest_mhz": lowest, "highest_mhz": highest, "gap_mhz": gap,
               "lowest_spread_mhz": lowest * (1 + SPREAD), "highest_spread_mhz": highest * (1 - SPREAD),
               "startup_mhz": lows[0], "third_mode_settle_ns": settled * 1e9,
               "third_mode_ratio": end_mhz / lows[0],
               "vbp_settle_ns": max(results["settling"]) * 1e9,
               "settle_band_first": bands[0], "settle_band_last": bands[-1],
               "mission_mhz": mission, "mission_band": mission_band,
               "fine_step_max_lsb": step_max, "fine_step_min_lsb": step_min,
               "fine_lsb_min_ppm": min(lsbs), "fine_lsb_max_ppm": max(lsbs),
               "pushing_pct": (max(pushed) - min(pushed)) / pushed[1] * 100,
               "replica_phase_margin_deg": worst_pm,
               "replica_swing_error_pct": worst_error(swing) * 100}
    for (band, fine), value in zip(low_half + high_half, frequencies):
        figures[f"band{band}_fine{fine}_mhz"] = value
    for supply, value in zip(PUSH_SUPPLIES, pushed):
        figures[f"push_{supply * 100:.0f}_mhz"] = value
    settle_list = [(band, low, high) for band in bands for low, high in SETTLE_STEPS]
    for (band, low, high), up, down in zip(settle_list, results["settling"][0::2], results["settling"][1::2]):
        figures[f"vbp_b{band}_up_{low}_ns"] = up * 1e9
        figures[f"vbp_b{band}_down_{high}_ns"] = down * 1e9
    for (band, fine), (margin, crossover) in margins.items():
        figures[f"replica_pm_b{band}_f{fine}_deg"] = margin
        log(f"ring: replica loop band {band} fine {fine}: {margin:.1f} deg at {crossover / 1e6:.0f} MHz, "
            f"swing {errors[(band, fine)] * 100:+.2f} %")
    for (band, fine), error in swing.items():
        figures[f"replica_swing_b{band}_f{fine}_pct"] = error * 100
    log(f"ring: worst replica margin {worst_pm:.1f} deg at band {worst_code[0]} fine {worst_code[1]}")
    return figures


def margin_bench(corner):
    """One mismatch sample: the replica loop's phase margin at band 0, fine 0."""
    margins, errors = replica_loop(corner.header, corner.netlist, corner.folder, corner.vdd, [(0, 0)])
    margin, crossover = margins[(0, 0)]
    log(f"replica_margin: {margin:.1f} deg at {crossover / 1e6:.0f} MHz, swing {errors[(0, 0)] * 100:+.2f} %")
    return {"phase_margin_deg": margin, "crossover_mhz": crossover / 1e6, "swing_error_pct": errors[(0, 0)] * 100}


def spread_bench(corner):
    """One mismatch sample: the ring at SPREAD_CODE."""
    (mhz,) = sweep(corner.header, corner.netlist, corner.folder, corner.vdd, [SPREAD_CODE], "spread",
                   release=3e-9, startup=10e-9, window=6e-9)
    return {"spread_mhz": mhz}


def main(argv=None):
    import os
    import resource
    import sys

    from .lane import Corner, LaneError

    argv = sys.argv[1:] if argv is None else argv
    benches = {"spread": spread_bench, "margin": margin_bench}
    try:
        corner = Corner()
        jobs = int(os.environ.get("KOSRIN_JOBS", "2"))
        if len(argv) == 1 and argv[0] in benches:
            figures = benches[argv[0]](corner)
        elif not argv:
            figures = ring_bench(corner, jobs)
        else:
            raise ValueError(f"unknown arguments {argv}; none for the ring bench, 'spread' or 'margin' for one "
                             "mismatch sample")
    except (LaneError, RingError, ValueError, FileNotFoundError, spice.SimulationError) as error:
        print(f"ring failed: {error}", file=sys.stderr)
        return 2
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime
    print(f"ring: ngspice took {figures['cpu_s']:.1f} CPU s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
