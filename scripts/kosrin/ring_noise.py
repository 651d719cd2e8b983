"""The ring's period jitter from the noise of its cells and of its bias."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, model_params, spice, stimulus, waves, wire_caps

ROOT = spice.ROOT
DECK = ROOT / "benches" / "char_ring_noise.sp"
SCHEMATIC = ROOT / "spice" / "delay_ring.sp"

BAND = (1e6, 20e9)
POINTS_PER_DECADE = 20
TRANSITIONS = 32            # sixteen sub-stages, each crossing twice a period
PREFIX = "noise_"
CELLS = ("delay_stage", "delay_cell", "tap_dummy")
DRIVER = "xcell.xfirst."    # the sub-stage ahead of the one under test
RING_NET = "r3"             # a cell output in the middle of the ring, for the drawn wire
MID_NET = "xring3_mid"
SLOPE_CODES = 8             # vbp is read this many fine codes either side of the ring's code
CLOCK = ("v(xslice.rkp)", "v(xslice.rkn)")


class RingNoiseError(RuntimeError):
    pass


# Deck

def cell_subcircuits(text=None):
    """The schematic's delay_stage, delay_cell and tap_dummy, renamed so that they stand beside the drawn block."""
    text = SCHEMATIC.read_text() if text is None else text
    found = {}
    for name in CELLS:
        match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if not match:
            raise RingNoiseError(f"the schematic has no subcircuit {name}")
        found[name] = match.group(0)
    body = "\n\n".join(found[name] for name in CELLS)
    return re.sub(rf"\b({'|'.join(CELLS)})\b", lambda word: PREFIX + word.group(1), body)


def wire_cards(extracted):
    """Capacitors for the drawn wire on the cell's mid and output nodes and on the next cell's."""
    try:
        output = wire_caps.load(extracted, f"{RING_NET}p", f"{RING_NET}n")
        mid = wire_caps.load(extracted, f"{MID_NET}p", f"{MID_NET}n")
    except (ValueError, wire_caps.MissingNet) as error:
        raise RingNoiseError(f"no drawn wire for the ring's nodes: {error}") from None
    cards = []
    for name, (positive, negative), (total, coupling) in (
            ("out", ("outp", "outn"), output), ("next", ("nextp", "nextn"), output),
            ("mid", ("xcell.midp", "xcell.midn"), mid), ("next_mid", ("xnext.midp", "xnext.midn"), mid)):
        if not total > coupling >= 0:
            raise RingNoiseError(f"{name}: {total * 1e15:.2f} fF in all with {coupling * 1e15:.2f} fF of coupling")
        ground = total - coupling
        cards += [f"cw_{name}_p {positive} 0 {ground:.4e}", f"cw_{name}_n {negative} 0 {ground:.4e}",
                  f"cw_{name}_pn {positive} {negative} {coupling:.4e}"]
    return "\n".join(cards)


def slope_codes(fine):
    """The two fine codes either side of fine that vbp's slope is read between, shifted inward at the range's ends."""
    if not 0 <= fine <= 255:
        raise RingNoiseError(f"fine code {fine} is outside 0 to 255")
    low = min(max(fine - SLOPE_CODES, 0), 255 - 2 * SLOPE_CODES)
    return low, low + 2 * SLOPE_CODES


def fine_alters(code, vdd):
    return [f"alter vfine{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(8)]


def control(folder, code, vdd):
    folder = Path(folder)
    fine = code[1]
    sweep = f"dec {POINTS_PER_DECADE} {BAND[0]:.3g} {BAND[1]:.3g}"
    lines = ["set wr_singlescale", "set wr_vecnames", "set numdgt=8",
             "* KLU breaks .noise",
             "option sparse",
             "* input held at the crossing's own common mode",
             "op", "let hold = (v(xcell.midp)+v(xcell.midn))/2",
             "alter vholdp dc = $&hold", "alter vholdn dc = $&hold",
             "op", f"print v(outp) v(outn) v(xcell.midp) v(xcell.midn) v(xring.vbp) > {folder / 'crossing.txt'}",
             "* the cell's own noise, each device apart",
             f"noise v(outp, outn) vholdp {sweep} 1",
             f"print all > {folder / 'cell_noise.txt'}",
             "setplot previous", f"wrdata {folder / 'cell_spectrum.txt'} onoise_spectrum",
             "* vbp, which every cell shares",
             f"noise v(xring.vbp) vholdp {sweep}",
             "setplot previous", f"wrdata {folder / 'vbp_spectrum.txt'} onoise_spectrum"]
    for shifted in slope_codes(fine):
        lines += [*fine_alters(shifted, vdd), "op", f"print v(xring.vbp) >> {folder / 'vbp_codes.txt'}"]
    return lines


def run(corner, folder, code):
    band, fine = code
    slope_codes(fine)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("crossing.txt", "cell_noise.txt", "cell_spectrum.txt", "vbp_spectrum.txt", "vbp_codes.txt"):
        (folder / stale).unlink(missing_ok=True)
    cells = folder / "noise_cells.sp"
    cells.write_text(cell_subcircuits() + "\n")
    vdd = corner.vdd
    deck = spice.fill(DECK, header=corner.header, netlist=corner.netlist, cells=cells, vdd=vdd,
                      codes=stimulus.code_sources(vdd, band=band, fine=fine), hold=f"{vdd - 0.15:.4f}",
                      wires=wire_cards(Path(corner.netlist).read_text()), control="\n".join(control(folder, code, vdd)))
    spice.run(deck, folder, "ring_noise", minutes=10)
    return folder


# Reading the run

def read_values(path, count=None):
    """'name = value' lines in order; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise RingNoiseError(f"no file {path}")
    values = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|-?nan|-?inf)\s*", line, re.I)
        if not found:
            raise RingNoiseError(f"garbled line in {path}: '{line}'")
        values.append((found.group(1).lower(), float(found.group(2))))
    if not values or (count is not None and len(values) != count):
        raise RingNoiseError(f"{path} holds {len(values)} values, not {count if count else 'any'}")
    return values


def read_spectrum(path):
    """frequency and onoise_spectrum columns of a wrdata file from a noise plot."""
    path = Path(path)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if len(rows) < 3 or [word.lower() for word in rows[0]] != ["frequency", "onoise_spectrum"]:
        raise RingNoiseError(f"{path} is missing or has no noise spectrum")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise RingNoiseError(f"garbled number in {path}") from None
    if values.ndim != 2 or values.shape[1] != 2:
        raise RingNoiseError(f"{path} has rows of the wrong length")
    frequency, density = values.T
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise RingNoiseError(f"{path} holds no usable spectrum")
    return frequency, density


def device_noise(summary, excluded=(DRIVER,)):
    """rms output noise in volts of every device but the excluded ones, and the largest contributors.

    ngspice lists each device's integrated noise as onoise_total.<device> or onoise_total_<device>, followed
    by its parts (<device>.<part> or <device>_<part>); only the devices' own totals are summed. They must add up to
    onoise_total, and none may be negative or not a number, which is how a device with negative thermal
    noise (the kit's fully-on nfet_g5v0d10v5) shows.
    """
    values = dict(summary)
    total = values.get("onoise_total")
    if total is None or not total > 0:
        raise RingNoiseError("the noise run gave no onoise_total")
    entries = {name[len("onoise_total") + 1:]: value for name, value in values.items()
               if re.match(r"onoise_total[._].", name)}
    names = set(entries)
    devices = sorted(name for name in names
                     if not any(name[:cut] in names for cut, letter in enumerate(name) if letter in "._" and cut))
    if not devices:
        raise RingNoiseError("the noise run listed no device")
    powers = {}
    for device in devices:
        value = entries[device]
        if not (math.isfinite(value) and value >= 0):
            raise RingNoiseError(f"device {device} gives {value} V of noise")
        powers[device] = value ** 2
    if abs(sum(powers.values()) / total ** 2 - 1) > 0.01:
        raise RingNoiseError(f"the devices' noise adds to {math.sqrt(sum(powers.values())):.4g} V, "
                             f"not the run's {total:.4g} V")
    kept = {device: power for device, power in powers.items()
            if not any(f".{prefix}" in f".{device}" for prefix in excluded)}
    if len(kept) == len(powers):
        raise RingNoiseError(f"no device of {', '.join(excluded)} in the noise run")
    largest = sorted(kept.items(), key=lambda item: -item[1])[:5]
    return math.sqrt(sum(kept.values())), [(device, math.sqrt(power)) for device, power in largest]


def crossing_slew(t, v, low, high):
    """Median magnitude of the slope at the zero crossings inside [low, high], from the samples either side."""
    t, v = waves.check_trace(t, v)
    times = measure.crossings(t, v, 0.0, 0)
    times = times[(times > low) & (times < high)]
    if times.size < 8:
        raise RingNoiseError(f"{times.size} crossings between {low * 1e9:.1f} and {high * 1e9:.1f} ns")
    after = np.searchsorted(t, times)
    slopes = np.abs((v[after] - v[after - 1]) / (t[after] - t[after - 1]))
    if not np.all(slopes > 0):
        raise RingNoiseError("a crossing with no slope")
    return float(np.median(slopes))


def clock_slew(path, window):
    """Slope at the clock's crossings inside window, which must end before the line bench's fine step."""
    data = waves.read_wrdata(path, list(CLOCK), repeated_times=True)
    return crossing_slew(data["time"], data[CLOCK[0]] - data[CLOCK[1]], *window)


def vbp_slope(vbp_codes, table_mhz, code):
    """d ln f / d vbp in 1/V at the ring's code, from vbp and the ring table at the two slope codes."""
    band, fine = code
    (name_low, low), (name_high, high) = vbp_codes
    if not name_low == name_high == "v(xring.vbp)":
        raise RingNoiseError(f"vbp readings named {name_low} and {name_high}")
    row = np.asarray(table_mhz, float)[band]
    if row.size != 256:
        raise RingNoiseError(f"the ring table has {row.size} fine codes, not 256")
    if not high != low:
        raise RingNoiseError("vbp does not move with the fine code")
    below, above = slope_codes(fine)
    return math.log(row[above] / row[below]) / (high - low)


# Jitter

def transition_jitter(noise_v, slew):
    """Time error of one crossing: the node's rms noise over the slope it crosses with."""
    if not (noise_v > 0 and slew > 0):
        raise RingNoiseError(f"no jitter from {noise_v} V rms and {slew} V/s")
    return noise_v / slew


def walk_variance(frequency, density, sensitivity, span):
    """Variance in s^2 of the time a ring gains over span from a shared frequency noise.

    density is the rms noise density in V/sqrt(Hz) of a node whose voltage moves the frequency by
    sensitivity (d ln f/dv). The gained time is the integral of the relative frequency error, whose
    variance is the integral of S_y(F) sin^2(pi F span)/(pi F)^2. Above 8/span the sine is averaged.
    """
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 3 or frequency.shape != density.shape or not span > 0:
        raise RingNoiseError("the spectrum or the span cannot give a variance")
    grid = np.geomspace(frequency[0], frequency[-1], 20000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    phase = np.pi * grid * span
    shaped = np.where(grid * span > 8, 0.5, np.sin(phase) ** 2) / (np.pi * grid) ** 2
    integrand = sensitivity ** 2 * power * shaped
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)))


def shared_jitter(frequency, density, sensitivity, period, span):
    """The random walk a period that gains at least the shared noise's variance over every whole number of
    periods up to span.

    A noise on vbp moves every cell at once, so its 32 transitions in a period add in step, and a slow
    noise keeps its sign for many periods. A random walk of sigma a period gains sigma^2 * n over n
    periods, so the walk is set by the largest variance over n up to the span. This is conservative inside
    the span and leaves slower wander to the loop, which tracks it.
    """
    if not (period > 0 and span >= period):
        raise RingNoiseError(f"span {span} s is shorter than the period {period} s")
    counts = np.unique(np.round(np.geomspace(1, span / period, 40)).astype(int))
    return math.sqrt(max(walk_variance(frequency, density, sensitivity, n * period) / n for n in counts))


def period_jitter(transition_s, shared_s, transitions=TRANSITIONS):
    """rms jitter a period: the cells' own transitions as independent, the shared part added in power."""
    if not (transition_s > 0 and shared_s >= 0 and transitions > 0):
        raise RingNoiseError(f"no period jitter from {transition_s} s a transition and {shared_s} s shared")
    return math.sqrt(transitions * transition_s ** 2 + shared_s ** 2)


def ring_jitter(corner, folder, code, table_mhz, line_waves, slew_window):
    """ring_jitter_ps at the ring's 500 MHz code, and its parts for the record.

    The noise run holds one cell at its crossing (run() above). The slope comes from the line bench's
    transient, in which the ring runs at the same code. Every crossing carries the load of a ring cell's
    output, with its tap load; the mid nodes between sub-stages carry less, and jitter grows as the square
    root of a node's capacitance, so this is conservative for half the transitions. A crossing's noise
    counts the stage's flicker as if it were white. A slow differential offset delays one crossing of a
    period and advances the other, so that is conservative too.
    """
    folder = run(corner, folder, code)
    crossing = dict(read_values(Path(folder) / "crossing.txt", 5))
    if abs(crossing["v(outp)"] - crossing["v(outn)"]) > 1e-3:
        raise RingNoiseError(f"the cell is not at its crossing: {crossing}")
    noise_v, largest = device_noise(read_values(Path(folder) / "cell_noise.txt"))
    frequency, density = read_spectrum(Path(folder) / "cell_spectrum.txt")
    if density[-1] > 0.1 * density.max():
        raise RingNoiseError("the cell's noise has not rolled off by the end of the band")
    slew = clock_slew(line_waves, slew_window)
    transition = transition_jitter(noise_v, slew)

    band, fine = code
    period = 1e-6 / float(np.asarray(table_mhz, float)[band][fine])
    sensitivity = vbp_slope(read_values(Path(folder) / "vbp_codes.txt", 2), table_mhz, code)
    vbp_frequency, vbp_density = read_spectrum(Path(folder) / "vbp_spectrum.txt")
    span = model_params.LOCKED_SPAN_UI * period / 4
    shared = shared_jitter(vbp_frequency, vbp_density, sensitivity, period, span)
    jitter = period_jitter(transition, shared)
    vbp_rms = math.sqrt(np.sum(0.5 * (vbp_density[1:] ** 2 + vbp_density[:-1] ** 2) * np.diff(vbp_frequency)))
    check = dict(code=code, noise_mv=noise_v * 1e3, slew_v_per_ns=slew * 1e-9, transition_ps=transition * 1e12,
                 cells_ps=math.sqrt(TRANSITIONS) * transition * 1e12, vbp_uv=vbp_rms * 1e6,
                 vbp_slope_per_v=sensitivity, shared_ps=shared * 1e12, span_ns=span * 1e9,
                 largest_uv={device: value * 1e6 for device, value in largest})
    print(f"ring noise: {noise_v * 1e3:.3f} mV rms over {slew * 1e-9:.2f} V/ns a crossing, {check['cells_ps']:.2f} ps "
          f"a period from the cells, {shared * 1e12:.2f} ps from {vbp_rms * 1e6:.0f} uV on vbp, "
          f"{jitter * 1e12:.2f} ps in all", file=sys.stderr, flush=True)
    return dict(ring_jitter_ps=jitter * 1e12, ring_noise_check=check)
