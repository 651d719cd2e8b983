"""Coupled RLGC channel: netlist generator, Sdd21 and pulse tools, loss plot."""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[2]
CHANNEL_DIR = ROOT / "channel"
SPICEINIT_DIR = ROOT / "scripts" / "spiceinit"
PLOT_PATH = ROOT / "doc" / "channel_loss.png"
GENERATE_COMMAND = "PYTHONPATH=scripts python3 -m kosrin.channel generate"
PLOT_COMMAND = "PYTHONPATH=scripts python3 -m kosrin.channel plot"

LIGHT_SPEED = 299792458.0
TERMINATION = 50.0
TARGETS_DB = {"channel_16db": 16.0, "channel_18db": 18.0}

# Corner frequencies of the skin and dielectric fits
SKIN_CORNERS = np.geomspace(10e6, 20e9, 4)
SKIN_FIT_BAND = (5e6, 10e9)
DIELECTRIC_CORNERS = np.array([0.1e9, 1e9, 10e9])
DIELECTRIC_FIT_BAND = (30e6, 10e9)

# Loss tangent above which the dielectric loss is split like the skin loss
BALANCED_TAN_DELTA = 0.005

# Lumped delay kept in each loss cell, the rest rides in the T lines
CELL_DELAY = 2e-12


class ChannelDataError(ValueError):
    """Simulator output that is missing, empty or not what was asked for."""


@dataclass(frozen=True)
class Line:
    name: str
    length: float
    permittivity: float
    z_odd: float
    z_even: float
    r_dc: float
    r_1ghz: float
    tan_delta: float
    cells: int

    @property
    def delay(self):
        return self.length * math.sqrt(self.permittivity) / LIGHT_SPEED


# Per-metre resistances are per conductor with its share of the return. The
# cable's resistance at 1 GHz is only a first guess, which generate tunes.
TRACE = Line("trace", 0.25, 4.0, 50.0, 62.0, 8.0, 200.0, 0.020, 2)
# The foamed cable dielectric loses under 0.05 dB at 1 GHz and is left out.
CABLE = Line("cable", 1.0, 1.6, 50.0, 65.0, 1.4, 120.0, 0.0, 5)


@dataclass(frozen=True)
class Connector:
    z_odd: float = 45.0
    z_even: float = 56.0
    delay: float = 40e-12
    contact: float = 0.01


CONNECTOR = Connector()


# Skin and dielectric fits

def skin_impedance(freq, r_dc, f_skin):
    return r_dc * np.sqrt(1 + 1j * np.asarray(freq) / f_skin)


def skin_knee(r_dc, r_1ghz):
    """Frequency where the skin term takes over, set by the real part at 1 GHz."""
    low, high = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if skin_impedance(1e9, r_dc, mid).real > r_1ghz:
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def fit_skin(r_dc, r_1ghz):
    """Series R||L branches for the skin term above DC, per metre."""
    f_skin = skin_knee(r_dc, r_1ghz)
    freq = np.geomspace(*SKIN_FIT_BAND, 300)
    target = skin_impedance(freq, r_dc, f_skin) - r_dc
    basis = np.array([(1j * freq / fk) / (1 + 1j * freq / fk) for fk in SKIN_CORNERS]).T
    weight = 1 / np.abs(target)
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    resistances, _ = nnls(matrix, rhs)
    inductances = resistances / (2 * np.pi * SKIN_CORNERS)
    return resistances, inductances


def fit_dielectric():
    """Series R-C branches for G = w C tan(delta): capacitance per farad of line and per unit loss tangent."""
    freq = np.geomspace(*DIELECTRIC_FIT_BAND, 300)
    omega = 2 * np.pi * freq
    taus = 1 / (2 * np.pi * DIELECTRIC_CORNERS)
    basis = np.array([omega * tau / (1 + (omega * tau) ** 2) for tau in taus]).T
    fractions, _ = nnls(basis, np.ones_like(freq))
    return fractions, taus


# Netlist

def _fmt(value):
    return f"{value:.6g}"


class _Writer:
    def __init__(self):
        self.lines = []
        self.count = {}

    def name(self, kind):
        self.count[kind] = self.count.get(kind, 0) + 1
        return f"{kind}{self.count[kind]}"

    def add(self, text, note=None):
        self.lines.append(f"{text} $ {note}" if note else text)

    def blank(self):
        self.lines.append("")


def _t_lines(out, a, b, z_odd, z_even, delay, note):
    z_mutual = 2 / (1 / z_odd - 1 / z_even)
    out.add(f"{out.name('T')} {a}p 0 {b}p 0 z0={_fmt(z_even)} td={_fmt(delay)} rel=10", note)
    out.add(f"{out.name('T')} {a}n 0 {b}n 0 z0={_fmt(z_even)} td={_fmt(delay)} rel=10")
    out.add(f"{out.name('T')} {a}p {a}n {b}p {b}n z0={_fmt(z_mutual)} td={_fmt(delay)} rel=10",
            "odd mode coupling between the conductors")


def _coupled_lc(out, starts, ends, z_odd, z_even, delay, note):
    """Coupled series inductors; returns the ground and mutual capacitance that match them."""
    l_odd, l_even = z_odd * delay, z_even * delay
    names = []
    for start, end in zip(starts, ends):
        names.append(out.name("L"))
        out.add(f"{names[-1]} {start} {end} {_fmt((l_odd + l_even) / 2)}", note)
    out.add(f"{out.name('K')} {names[0]} {names[1]} {_fmt((l_even - l_odd) / (l_even + l_odd))}",
            "even and odd mode inductance")
    return delay / z_even, (delay / z_odd - delay / z_even) / 2


def _series_half(out, start, prefix, r_dc, series, end=None):
    node, nxt = start, f"{prefix}0"
    out.add(f"{out.name('R')} {node} {nxt} {_fmt(r_dc)}", "DC resistance, half the cell")
    for index, (r_k, l_k, note) in enumerate(series):
        node = nxt
        nxt = end if end and index == len(series) - 1 else f"{prefix}{index + 1}"
        out.add(f"{out.name('R')} {node} {nxt} {_fmt(r_k / 2)}")
        out.add(f"{out.name('L')} {node} {nxt} {_fmt(l_k / 2)}", note)
    return nxt


def _cell(out, line, a, b, skin, dielectric):
    """One loss cell: series R||L chain, coupled LC, then shunt R-C branches.

    Half of each loss sits in the series arm and half in its dual in the shunt
    arm, so the cell stays near the line impedance at every frequency and the
    sparse cells do not add up to reflections.
    """
    cells = line.cells
    r_dc = line.r_dc * line.length / cells
    skin_r = skin[0] * line.length / (2 * cells)
    skin_l = skin[1] * line.length / (2 * cells)

    # Odd mode dielectric branches of the cell, half of them in the shunt arm when balanced
    balanced = line.tan_delta > BALANCED_TAN_DELTA
    fractions, taus = dielectric
    c_odd = line.delay / line.z_odd / cells * (0.5 if balanced else 1.0)
    debye = [(tau / (fraction * line.tan_delta * c_odd), fraction * line.tan_delta * c_odd, tau)
             for fraction, tau in zip(fractions, taus) if fraction * line.tan_delta > 0]

    series = [(r_k, l_k, f"skin, corner {SKIN_CORNERS[index] / 1e9:.3g} GHz")
              for index, (r_k, l_k) in enumerate(zip(skin_r, skin_l))]
    if balanced:
        series += [(line.z_odd**2 / r_k, line.z_odd**2 * c_k,
                    f"dielectric dual, corner {1e-9 / (2 * np.pi * tau):.3g} GHz")
                   for r_k, c_k, tau in debye]

    # Series arm, split around the shunt arm
    middle = f"{b}_m"
    for side in "pn":
        _series_half(out, f"{a}{side}", f"{a}{side}_s", r_dc / 2, series)
    last = f"_s{len(series)}"
    c_ground, c_mutual = _coupled_lc(out, (f"{a}p{last}", f"{a}n{last}"), (f"{middle}p", f"{middle}n"),
                                     line.z_odd, line.z_even, CELL_DELAY, "lumped share of the cell delay")
    out.add(f"{out.name('C')} {middle}p 0 {_fmt(c_ground)}")
    out.add(f"{out.name('C')} {middle}n 0 {_fmt(c_ground)}")
    out.add(f"{out.name('C')} {middle}p {middle}n {_fmt(c_mutual)}", "mutual capacitance")
    for side in "pn":
        _series_half(out, f"{middle}{side}", f"{middle}{side}_s", r_dc / 2, series, f"{b}{side}")

    # Shunt arm, to ground and between the conductors
    ground_share = line.z_odd / line.z_even
    mutual_share = (1 - ground_share) / 2
    branches = []
    scale_ground = 1 / line.z_even**2
    scale_mutual = (1 / line.z_odd**2 - 1 / line.z_even**2) / 2
    for r_k, l_k in zip(skin_r, skin_l):
        branches.append(("d", 1 / (scale_ground * r_k), scale_ground * l_k,
                         1 / (scale_mutual * r_k), scale_mutual * l_k, "skin dual"))
    for r_k, c_k, _ in debye:
        branches.append(("e", r_k / ground_share, c_k * ground_share,
                         r_k / mutual_share, c_k * mutual_share, "dielectric"))
    for index, (tag, r_g, c_g, r_m, c_m, note) in enumerate(branches):
        for side in "pn":
            inner = f"{middle}{side}_{tag}{index}"
            out.add(f"{out.name('R')} {middle}{side} {inner} {_fmt(r_g)}")
            out.add(f"{out.name('C')} {inner} 0 {_fmt(c_g)}", note if side == "p" else None)
        inner = f"{middle}m_{tag}{index}"
        out.add(f"{out.name('R')} {middle}p {inner} {_fmt(r_m)}")
        out.add(f"{out.name('C')} {inner} {middle}n {_fmt(c_m)}", f"{note}, mutual")


def _line(out, line, start, stop):
    skin = fit_skin(line.r_dc, line.r_1ghz)
    dielectric = fit_dielectric()

    # The dielectric branches add capacitance below their corners. The T lines
    # give up that share at 1 GHz, so the permittivity holds there.
    fractions, taus = dielectric
    extra = line.tan_delta * float(np.sum(fractions / (1 + (2 * np.pi * 1e9 * taus) ** 2)))
    shrink = math.sqrt(1 - extra)

    node = start
    for index in range(line.cells):
        mid = f"{line.name}{index + 1}t"
        end = stop if index == line.cells - 1 else f"{line.name}{index + 1}"
        out.blank()
        out.add(f"* {line.name} cell {index + 1}")
        _t_lines(out, node, mid, line.z_odd / shrink, line.z_even / shrink,
                 (line.delay / line.cells - CELL_DELAY) * shrink, "lossless share of the cell delay")
        _cell(out, line, mid, end, skin, dielectric)
        node = end


def subckt_text(name, trace=TRACE, cable=CABLE, connector=CONNECTOR):
    out = _Writer()
    out.add(f"* Generated by `{GENERATE_COMMAND}`, do not edit")
    out.add(f"* {trace.length * 100:g} cm FR4 stripline, a connector and {cable.length:.4g} m of twinax")
    out.add(f"* cable {cable.length:g} m, {cable.r_1ghz:g} ohm/m at 1 GHz")
    out.blank()
    out.add(f".subckt {name} inp inn outp outn")

    _line(out, cable, "in", "cx")

    out.blank()
    out.add("* connector")
    for side in "pn":
        out.add(f"{out.name('R')} cx{side} cx{side}_pin {_fmt(connector.contact)}", "contact resistance")
    c_ground, c_mutual = _coupled_lc(out, ("cxp_pin", "cxn_pin"), ("cyp", "cyn"), connector.z_odd,
                                     connector.z_even, connector.delay, "pin and socket")
    for node in ("cx", "cy"):
        out.add(f"{out.name('C')} {node}p 0 {_fmt(c_ground / 2)}", "half of the connector capacitance")
        out.add(f"{out.name('C')} {node}n 0 {_fmt(c_ground / 2)}")
        out.add(f"{out.name('C')} {node}p {node}n {_fmt(c_mutual / 2)}")

    _line(out, trace, "cy", "out")
    out.blank()
    out.add(f".ends {name}")
    return "\n".join(out.lines) + "\n"


def line_text(line, name="line"):
    """One line alone as a subcircuit, for checks against its closed form."""
    out = _Writer()
    out.add(f"* {line.name} alone")
    out.add(f".subckt {name} inp inn outp outn")
    _line(out, line, "in", "out")
    out.blank()
    out.add(f".ends {name}")
    return "\n".join(out.lines) + "\n"


def closed_form_sdd21(line, freq):
    """Sdd21 of the distributed odd-mode line with the same R, L, G and C, 50 ohm a side."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    resistance = skin_impedance(freq, line.r_dc, skin_knee(line.r_dc, line.r_1ghz)) * line.length
    inductance = line.z_odd * line.delay
    capacitance = line.delay / line.z_odd
    conductance = omega * capacitance * line.tan_delta
    series = resistance + 1j * omega * inductance
    shunt = conductance + 1j * omega * capacitance
    gamma = np.sqrt(series * shunt)
    impedance = np.sqrt(series / shunt)
    return 2 / (2 * np.cosh(gamma) + np.sinh(gamma) * (impedance / TERMINATION + TERMINATION / impedance))


def count_nodes(text):
    nodes = set()
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*.":
            continue
        kind = fields[0][0].upper()
        if kind in "RLC":
            nodes.update(fields[1:3])
        elif kind == "T":
            nodes.update(fields[1:5])
    nodes.discard("0")
    return len(nodes)


# Simulation and raw files

def run_ngspice(deck, workdir):
    """Run one batch deck in workdir and return its log; a failed run raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "deck.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(SPICEINIT_DIR))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed in {workdir}:\n{log[-2000:]}")
    return log


def read_raw(path):
    """Read an ASCII raw file into a dict of arrays keyed by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as exc:
        raise ChannelDataError(f"{path}: not an ngspice ASCII raw file") from exc
    complex_data = "complex" in header.get("Flags", "")
    for offset in range(1, count + 1):
        fields = lines[index + offset].split() if index + offset < len(lines) else []
        if len(fields) < 2:
            raise ChannelDataError(f"{path}: bad variable list")
        names.append(fields[1])
    index += count + 1
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ChannelDataError(f"{path}: no values")
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1) or points < 1:
        raise ChannelDataError(f"{path}: expected {points} points of {count} values")
    data = np.empty((points, count), dtype=complex if complex_data else float)
    try:
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(row[0]) != point:
                raise ChannelDataError(f"{path}: point {point} out of order")
            for column, token in enumerate(row[1:]):
                if complex_data:
                    real, imag = token.split(",")
                    data[point, column] = complex(float(real), float(imag))
                else:
                    data[point, column] = float(token)
    except ValueError as exc:
        raise ChannelDataError(f"{path}: unreadable value") from exc
    if not np.all(np.isfinite(data)):
        raise ChannelDataError(f"{path}: non-finite value")
    return {name: data[:, column] for column, name in enumerate(names)}


def sdd21(raw):
    """Frequency and mixed-mode Sdd21 from v(sp), v(sn), v(outp), v(outn) of an ac run.

    The sources sit behind 50 ohm a side, so the thru case gives half the source
    voltage at the load and Sdd21 is twice the load over the source.
    """
    try:
        freq = raw["frequency"].real
        source = raw["v(sp)"] - raw["v(sn)"]
        load = raw["v(outp)"] - raw["v(outn)"]
    except KeyError as exc:
        raise ChannelDataError(f"missing vector {exc}") from exc
    if np.any(source == 0):
        raise ChannelDataError("differential source is zero")
    return freq, 2 * load / source


def loss_db(freq, s21, at):
    """Insertion loss in dB at one frequency, interpolated on a log axis."""
    if not freq[0] <= at <= freq[-1]:
        raise ChannelDataError(f"{at:g} Hz lies outside the sweep")
    magnitude = 20 * np.log10(np.abs(s21))
    return -float(np.interp(math.log(at), np.log(np.maximum(freq, 1e-30)), magnitude))


def trapezoid_spectrum(freq, width, edge, start):
    """Spectrum of a unit pulse that rises linearly from start over edge and is width wide at half height."""
    freq = np.asarray(freq, dtype=float)
    centre = start + edge / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_s21(freq, s21, width, edge, start, times):
    """Pulse response from S21 on a uniform grid that starts at DC."""
    freq = np.asarray(freq, dtype=float)
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise ChannelDataError("pulse needs a uniform frequency grid from DC")
    spectrum = np.asarray(s21) * trapezoid_spectrum(freq, width, edge, start)
    spectrum[-1] = spectrum[-1].real
    samples = 2 * (len(freq) - 1)
    wave = np.fft.irfft(spectrum, samples) * samples * step
    grid = np.arange(samples) / (samples * step)
    if np.max(times) > grid[-1]:
        raise ChannelDataError("times run past the frequency grid's window")
    return np.interp(times, grid, wave)


def worst_mismatch(reference, other):
    """Largest difference between two waveforms as a fraction of the reference's peak."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.size == 0:
        raise ChannelDataError("waveforms differ in length")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ChannelDataError("reference waveform is flat")
    return float(np.max(np.abs(other - reference)) / peak)


# Benches

def _terminations():
    return (f"Rsp sp inp {TERMINATION:g}\nRsn sn inn {TERMINATION:g}\n"
            f"Rlp outp 0 {TERMINATION:g}\nRln outn 0 {TERMINATION:g}\n")


def ac_deck(include, subckt, sweep, raw):
    return (f"{subckt} ac\n.include {include}\n"
            f"X1 inp inn outp outn {subckt}\n"
            f"Vsp sp 0 dc 0 ac 0.5\nVsn sn 0 dc 0 ac 0.5 180\n{_terminations()}"
            f".control\nac {sweep}\nset filetype=ascii\n"
            f"write {raw} v(sp) v(sn) v(outp) v(outn)\n.endc\n.end\n")


def pulse_pwl(width, edge, start, level):
    return (f"pwl(0 0 {start:g} 0 {start + edge:g} {level:g} "
            f"{start + width:g} {level:g} {start + width + edge:g} 0)")


def tran_deck(include, subckt, width, edge, start, stop, step, raw):
    return (f"{subckt} pulse\n.include {include}\n"
            f"X1 inp inn outp outn {subckt}\n"
            f"Vsp sp 0 {pulse_pwl(width, edge, start, 0.5)}\n"
            f"Vsn sn 0 {pulse_pwl(width, edge, start, -0.5)}\n{_terminations()}"
            f".control\ntran {step:g} {stop:g} 0 {step:g}\nset filetype=ascii\n"
            f"write {raw} v(sp) v(sn) v(outp) v(outn)\n.endc\n.end\n")


def simulate_sdd21(include, subckt, sweep, workdir):
    workdir = Path(workdir)
    run_ngspice(ac_deck(Path(include).resolve(), subckt, sweep, "ac.raw"), workdir)
    return sdd21(read_raw(workdir / "ac.raw"))


def pulse_agreement(include, subckt, workdir, width=500e-12, edge=30e-12, start=1e-9,
                    stop=16e-9, step=2e-12, fmax=25e9, df=10e6):
    """Transient pulse against the inverse FFT of the ac Sdd21; returns the worst mismatch and both waves."""
    workdir = Path(workdir)
    # The three T lines of a cell tie each other's ends at DC, so the DC bin is taken at 1 Hz.
    points = int(round(fmax / df))
    freq, s21 = simulate_sdd21(include, subckt, f"lin {points} {df:g} {fmax:g}", workdir / "ac")
    _, s21_dc = simulate_sdd21(include, subckt, "lin 1 1 1", workdir / "dc")
    freq = np.concatenate([[0.0], freq])
    s21 = np.concatenate([[s21_dc[0].real], s21])
    run_ngspice(tran_deck(Path(include).resolve(), subckt, width, edge, start, stop, step, "tran.raw"),
                workdir / "tran")
    raw = read_raw(workdir / "tran" / "tran.raw")
    times = raw["time"]
    transient = 2 * (raw["v(outp)"] - raw["v(outn)"])
    expected = pulse_from_s21(freq, s21, width, edge, start, times)
    return worst_mismatch(expected, transient), times, expected, transient


# Generation

def write_netlist(name, cable, path):
    Path(path).write_text(subckt_text(name, cable=cable))


def _loss_at_1ghz(name, cable, workdir):
    path = Path(workdir) / f"{name}.sp"
    write_netlist(name, cable, path)
    freq, s21 = simulate_sdd21(path, name, "lin 3 0.999e9 1.001e9", Path(workdir) / name)
    return loss_db(freq, s21, 1e9)


def _secant(function, first, second, target, tolerance=0.005):
    low, high = first, second
    f_low, f_high = function(low) - target, function(high) - target
    for _ in range(12):
        guess = high - f_high * (high - low) / (f_high - f_low)
        f_guess = function(guess) - target
        if abs(f_guess) < tolerance:
            return guess
        low, f_low, high, f_high = high, f_high, guess, f_guess
    raise RuntimeError("channel tuning did not converge")


def tune(workdir):
    """Cable skin loss for 16 dB, then cable length for 18 dB, both at 1 GHz."""
    base = _secant(lambda r: _loss_at_1ghz("channel_16db", replace(CABLE, r_1ghz=r), workdir),
                   CABLE.r_1ghz, CABLE.r_1ghz * 1.1, TARGETS_DB["channel_16db"])
    cable = replace(CABLE, r_1ghz=round(base, 3))
    longer = _secant(lambda length: _loss_at_1ghz("channel_18db", replace(cable, length=length), workdir),
                     cable.length, cable.length * 1.2, TARGETS_DB["channel_18db"])
    return {"channel_16db": cable, "channel_18db": replace(cable, length=round(longer, 4))}


def generate(directory=CHANNEL_DIR):
    """Tune both channels at 1 GHz and write their netlists."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="channel_tune_") as workdir:
        cables = tune(workdir)
    for name, cable in cables.items():
        write_netlist(name, cable, directory / f"{name}.sp")
        print(f"{name}: cable {cable.length:g} m, {cable.r_1ghz:g} ohm/m at 1 GHz")


def plot():
    """Draw doc/channel_loss.png from ac runs of both committed netlists."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    with tempfile.TemporaryDirectory(prefix="channel_plot_") as workdir:
        for name, colour in (("channel_16db", "tab:blue"), ("channel_18db", "tab:red")):
            freq, s21 = simulate_sdd21(CHANNEL_DIR / f"{name}.sp", name, "dec 50 10e6 5e9",
                                       Path(workdir) / name)
            axes.semilogx(freq, 20 * np.log10(np.abs(s21)), color=colour, label=name)
            at_1ghz = -loss_db(freq, s21, 1e9)
            axes.plot([1e9], [at_1ghz], "o", color=colour)
            axes.annotate(f"{at_1ghz:.2f} dB", (1e9, at_1ghz), textcoords="offset points",
                          xytext=(10, 4) if colour == "tab:blue" else (-75, -14), color=colour)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title("Channel insertion loss, 50 ohm a side")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.text(0.01, 0.01, f"made by {PLOT_COMMAND}", fontsize=6, color="gray")
    figure.tight_layout()
    PLOT_PATH.parent.mkdir(exist_ok=True)
    figure.savefig(PLOT_PATH, dpi=80)
    print(f"wrote {PLOT_PATH}")


def cable_of(path):
    """Cable length and resistance at 1 GHz as written in a generated netlist."""
    text = Path(path).read_text()
    for line in text.splitlines():
        if line.startswith("* cable "):
            fields = line.split()
            return replace(CABLE, length=float(fields[2]), r_1ghz=float(fields[4]))
    raise ChannelDataError(f"{path}: no cable line")


def report():
    """Loss, loss split, pulse agreement, delay and size of both committed netlists."""
    with tempfile.TemporaryDirectory(prefix="channel_report_") as workdir:
        workdir = Path(workdir)
        for name in TARGETS_DB:
            path = CHANNEL_DIR / f"{name}.sp"
            freq, s21 = simulate_sdd21(path, name, "lin 3 0.99e9 1.01e9", workdir / name / "loss")
            mismatch, times, _, transient = pulse_agreement(path, name, workdir / name / "pulse")
            half = times[np.argmax(transient > transient.max() / 2)] - 1e-9 - 15e-12
            print(f"{name}: {loss_db(freq, s21, 1e9):.3f} dB at 1 GHz, pulse within "
                  f"{100 * mismatch:.2f} % of its peak, half height {half * 1e9:.3f} ns late, "
                  f"{count_nodes(path.read_text())} nodes")
            for line in (TRACE, cable_of(path)):
                part = workdir / name / f"{line.name}.sp"
                part.write_text(line_text(line))
                freq, s21 = simulate_sdd21(part, "line", "dec 50 10e6 5e9", workdir / name / line.name)
                error = np.abs(20 * np.log10(np.abs(s21 / closed_form_sdd21(line, freq))))
                print(f"  {line.name} {line.length:g} m: {loss_db(freq, s21, 1e9):.2f} dB at 1 GHz, "
                      f"flight {line.delay * 1e9:.3f} ns, within {error.max():.2f} dB of its closed form to 5 GHz")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kosrin.channel")
    parser.add_argument("command", choices=["generate", "plot", "report"])
    args = parser.parse_args(argv)
    {"generate": generate, "plot": plot, "report": report}[args.command]()
    return 0


if __name__ == "__main__":
    sys.exit(main())
