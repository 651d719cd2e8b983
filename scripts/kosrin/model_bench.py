"""The model bench: the logic trained on the slice model at one corner, and the lane's calls into the model."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, measure, model_params, prbs, spice

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "model_bench.sv"
TOP = "model_bench"
JOBS = int(os.environ.get("KOSRIN_JOBS", "2"))
SEED = 1
BIT_PS = 500.0
LOCK_PPM = 300
SJ_STEP_UIPP = 0.05
SJ_COUNT_US = 50.0
LIMIT_US = 80.0            # the bench's wait for lock, as in model_bench.sv
RUN_MINUTES = 20

# A link trained at the corner's temperature, then the ring moved to its table at each of two others
DRIFT_US = 300.0
DRIFT_TARGETS = {25.0: (-40.0, 125.0), 125.0: (-40.0, 25.0), -40.0: (125.0, 25.0)}
DRIFT_FIGURES = ["drift_held", "drift_errors", "drift_bits", "drift_fine_min", "drift_fine_max", "drift_us",
                 "drift_band", "drift_state", "drift_failure"]

# BER estimate: the sampling instant's jitter besides the dither, and the tails it reaches
BER_SIGMAS = 7.0
BER_POINTS = 29
BER_FLOOR = -40.0          # below this the sum underflows, and the estimate says only "under 1e-40"


class ModelBenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Build and runs

def sources():
    listed = []
    for folder in ("model", "rtl"):
        path = ROOT / folder / "files.f"
        if not path.is_file():
            raise ModelBenchError(f"{folder}/files.f is missing")
        names = path.read_text().split()
        if not names:
            raise ModelBenchError(f"{folder}/files.f lists no sources")
        listed += [str(ROOT / name) for name in names]
    return listed + [str(BENCH)]


def build(folder):
    """Verilator build of the model, the logic and the bench inside folder; nothing is kept between runs."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise ModelBenchError("verilator is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The model's hot loops gain about a tenth from -O3. No -march=native, which gcc 12.2 miscompiles on some hosts.
    command = [verilator, "--binary", "--timing", "--assert", "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", TOP, f"-I{ROOT / 'benches'}", "-Mdir", str(folder / "obj"),
               "-O3", "--x-assign", "fast", "--x-initial", "fast", "-CFLAGS", "-fno-math-errno",
               "-MAKEFLAGS", "OPT_FAST=-O3 OPT_SLOW=-O1 OPT_GLOBAL=-O2", "-j", str(JOBS)] + sources()
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelBenchError(f"the Verilator build failed, see {folder / 'verilator.log'}")
    return folder / "obj" / f"V{TOP}"


# CPU seconds of every run by its name
CPU_SECONDS = {}


def simulate(binary, folder, name, params_path, *plusargs):
    """One run of the bench; its printout, or an error when it stops early or prints nothing final."""
    arguments = [str(binary), f"+model_params={params_path}", f"+model_seed={SEED}", *plusargs]
    folder = Path(folder)
    outputs = folder / f"{name}.stdout", folder / f"{name}.stderr"
    with outputs[0].open("w") as out, outputs[1].open("w") as err:
        process = subprocess.Popen(arguments, stdout=out, stderr=err, cwd=folder)
        returncode, cpu_s = spice.wait(process, RUN_MINUTES)
    stdout, stderr = (path.read_text(errors="replace") for path in outputs)
    for path in outputs:
        path.unlink()
    (folder / f"{name}.log").write_text(stdout + stderr)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + cpu_s
    if returncode is None:
        raise ModelBenchError(f"{name}: the simulation ran past {RUN_MINUTES} minutes")
    if returncode != 0 or "done" not in stdout.splitlines():
        raise ModelBenchError(f"{name}: the simulation stopped ({returncode}), see {name}.log")
    return stdout


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        if line.startswith("figure "):
            parts = line.split()
            try:
                figures[parts[1]] = float(parts[2])
            except (IndexError, ValueError):
                raise ModelBenchError(f"garbled figure line '{line}'") from None
    return figures


def case_rows(text, pattern):
    rows = [match.groupdict() for match in re.finditer(pattern, text, re.M)]
    return [{key: float(value) for key, value in row.items()} for row in rows]


def simulated_bits(text):
    """Bits the transmitter sent over a run: its simulated time at 2 GBd."""
    found = re.search(r"\$finish at ([\d.]+)(\w+);", text)
    if not found:
        raise ModelBenchError("the run printed no end time")
    scale = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}[found.group(2)]
    return float(found.group(1)) * scale / (BIT_PS * 1e-12)


# Measurements

LOCK_ROW = (r"^case band (?P<band>\d+) ppm (?P<ppm>[-+\d.]+) lock_us (?P<lock_us>[-\d.]+) "
            r"handover_ppm (?P<handover_ppm>[-+\d.naif]+) state (?P<state>\d+) failure (?P<failure>\d+)$")
JTOL_ROW = r"^case sj_uipp (?P<sj_uipp>[\d.]+) errors (?P<errors>\d+) bits (?P<bits>\d+) locked (?P<locked>\d)$"


def lock_figures(rows):
    """Worst lock time and hand-over error over the start bands and offsets, and the cases that never locked.

    A case that never locks counts as the bench's time limit, and its hand-over, if it had one, still counts.
    """
    if len(rows) != 2 * model_params.BANDS:
        raise ModelBenchError(f"{len(rows)} lock cases ran, not {2 * model_params.BANDS}")
    unlocked = [row for row in rows if row["lock_us"] < 0]
    for row in unlocked:
        log(f"no lock from band {row['band']:.0f} at {row['ppm']:+.0f} ppm (state {row['state']:.0f}, "
            f"failure {row['failure']:.0f})")
    handovers = [row["handover_ppm"] for row in rows if math.isfinite(row["handover_ppm"])]
    if len(handovers) < len(rows) - len(unlocked):
        raise ModelBenchError("a case reached lock with no hand-over from the fine search")
    worst_lock = LIMIT_US if unlocked else max(row["lock_us"] for row in rows)
    return worst_lock, max(handovers, key=abs) if handovers else float("nan"), len(unlocked)


def jitter_tolerance(rows):
    """The largest sinusoidal amplitude of the rising sweep that ran error-free, and its bits.

    Only errors count, since the loop's lock detector may drop while the jitter moves the integral path. A
    sweep with errors at its first amplitude tolerates none of the sweep (0), and one that never fails is not
    bracketed.
    """
    if not rows:
        raise ModelBenchError("no jitter tolerance step ran")
    if any(row["bits"] <= 0 for row in rows):
        raise ModelBenchError("a jitter tolerance step counted no bits")
    passed = [row for row in rows if row["errors"] == 0]
    if rows[0] not in passed:
        log(f"errors already at the first amplitude, {rows[0]['sj_uipp']:.2f} UIpp")
        return 0.0, int(rows[0]["bits"])
    if rows[-1] in passed:
        raise ModelBenchError(f"no failure up to {rows[-1]['sj_uipp']:.2f} UIpp, the sweep ends too low")
    last = passed[-1]
    return last["sj_uipp"], int(last["bits"])


def locked_phase(edge_times_ps, ui_ps):
    """Phase in UI of the ring's rising edges against the transmitter's bit grid, with the drift of the first
    edge's phase to the last removed, and the mean number of UI from one edge to the next."""
    times = np.asarray(edge_times_ps, float)
    if times.ndim != 1 or times.size < 16 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ModelBenchError("the clock edges are too few, not finite or out of order")
    if not ui_ps > 0:
        raise ModelBenchError(f"bit time {ui_ps} ps")
    phase = np.unwrap(2 * np.pi * times / ui_ps) / (2 * np.pi)
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    return phase, (times[-1] - times[0]) / (times.size - 1) / ui_ps


DITHER_WINDOWS = 8


def dither_ui(edge_times_ps, ui_ps, span_ui=model_params.LOCKED_SPAN_UI):
    """The largest peak-to-peak locked phase in any window of span_ui, in UI, and the number of windows.

    The ring's jitter is a random walk that the loop pulls back, so the peak-to-peak phase keeps growing with
    the length it is taken over. The span is the lock detector's window, in which the loop's limit cycle runs
    a few times and any wander that the loop has not yet pulled back shows. A longer record adds windows, not
    length, and the error-rate estimate carries the ring's jitter beyond that.
    """
    phase, edge_ui = locked_phase(edge_times_ps, ui_ps)
    per_window = int(round(span_ui / edge_ui))
    windows = phase.size // per_window if per_window >= 2 else 0
    if windows < DITHER_WINDOWS:
        raise ModelBenchError(f"{phase.size} edges hold {windows} windows of {span_ui} UI, "
                              f"at least {DITHER_WINDOWS} are needed")
    spans = phase[:windows * per_window].reshape(windows, per_window)
    return float(np.max(np.ptp(spans, axis=1))), windows


def ber_estimate(params, boost, dither, offset_ui=0.0, bits=None):
    """log10 of the estimated error rate of the data samplers at the locked phase.

    The CTLE output of three PRBS7 periods is sampled half a UI after the mean crossing (moved by offset_ui
    for a tap whose spacing is off), over a Gaussian spread of the sampling instant (transmitter 1 ps and the
    ring's measured jitter a period, rms) and the worst end of the dither. Sampler noise (1 mV rms) and the
    largest data sampler offset are taken at the CTLE output, which ignores the line's gain and so overstates
    them.
    """
    ui = BIT_PS * 1e-12
    bits = prbs.prbs7(3 * 127) if bits is None else np.asarray(bits)
    t, v = model_params.ctle_waveform(params, boost, bits, ui, start_s=1e-9)
    crossings = measure.crossings(t, v, 0.0, 0)
    late = crossings[(crossings > t[0] + 130 * ui) & (crossings < t[-1] - 20e-9)]
    if late.size < 50:
        raise ModelBenchError("the CTLE output crosses too rarely for a sampling phase")
    centre = float(np.angle(np.mean(np.exp(2j * np.pi * late / ui))) / (2 * np.pi) * ui) + 0.5 * ui
    jitter_s = math.hypot(model_params.STATED["tx_rj_ps"], params["ring_jitter_ps"]) * 1e-12
    noise = params["sampler_noise_mv"] * 1e-3
    offset = max(abs(value) for value in np.asarray(params["sampler_offset_mv"])[[0, 2, 4, 6]]) * 1e-3
    first = int(np.ceil((late[0] - centre) / ui))
    instants = centre + (first + np.arange(int((late[-1] - late[0]) / ui) - 1)) * ui

    # data bit at each instant from the waveform's sign far from the crossings
    worst = -np.inf
    spread = np.linspace(-BER_SIGMAS, BER_SIGMAS, BER_POINTS)
    weights = np.exp(-0.5 * spread ** 2)
    weights /= weights.sum()
    for shift in (-0.5 * dither * ui + offset_ui * ui, 0.5 * dither * ui + offset_ui * ui):
        decided = np.sign(np.interp(instants + shift, t, v))
        probability = 0.0
        for weight, sigma in zip(weights, spread):
            sample = np.interp(instants + shift + sigma * jitter_s, t, v) * decided
            margin = (sample - offset) / noise
            probability += weight * np.mean(0.5 * np.vectorize(math.erfc)(margin / math.sqrt(2)))
        worst = max(worst, math.log10(probability) if probability > 0 else BER_FLOOR)
    return max(worst, BER_FLOOR)


def drift_targets(header):
    """The corner's temperature, read from its header, and the two that its link drifts to."""
    start = characterise.header_temperature(header)
    if start not in DRIFT_TARGETS:
        raise ModelBenchError(f"no drift temperatures for a corner at {start:g} C")
    return start, DRIFT_TARGETS[start]


def drift_figures(runs):
    """Figures of the drift runs, from each run's printed figures by its target temperature: errors and bits
    summed over the runs, the smaller held, and each run's own.

    A run whose training never reached ready measures no drift. Then no drift figure is given, so the rows fail
    as not measured, as the jitter tolerance's do.
    """
    if not runs:
        raise ModelBenchError("no drift run")
    figures = {}
    for temperature, printed in runs.items():
        label = characterise.temperature_label(temperature)
        if "ready" not in printed:
            raise ModelBenchError(f"the drift run to {temperature:g} C printed no ready")
        if printed["ready"] != 1:
            log(f"the training before the drift to {temperature:g} C ended in failure "
                f"{printed.get('failure', -1):.0f}: no drift figures")
            return {}
        missing = [name for name in DRIFT_FIGURES if name not in printed]
        if printed.get("drift_held") == 0 and "drift_lost_us" not in printed:
            missing.append("drift_lost_us")
        if missing:
            raise ModelBenchError(f"the drift run to {temperature:g} C printed no {', '.join(missing)}")
        held, errors, bits, low, high = (printed[name] for name in DRIFT_FIGURES[:5])
        if any(value != int(value) for value in (errors, bits, low, high)) or held not in (0, 1) or errors < 0 \
                or not bits > 0 or not 0 <= low <= high <= 255:
            raise ModelBenchError(f"the drift run to {temperature:g} C printed held {held:g}, {errors:g} errors in "
                                  f"{bits:g} bits and fine {low:g} to {high:g}")
        outcome = "held ready" if held else f"lost ready after {printed['drift_lost_us']:.1f} us " \
                                            f"(state {printed['drift_state']:.0f}, failure {printed['drift_failure']:.0f})"
        log(f"drift to {temperature:g} C over {printed['drift_us']:g} us: {outcome}, {errors:.0f} errors in "
            f"{bits:.0f} bits, band {printed['drift_band']:.0f}, fine {low:.0f} to {high:.0f}")
        figures.update({f"drift_to_{label}_held": held, f"drift_to_{label}_errors": errors,
                        f"drift_to_{label}_bits": bits, f"drift_to_{label}_fine_min": low,
                        f"drift_to_{label}_fine_max": high})
        if not held:
            figures[f"drift_to_{label}_lost_us"] = printed["drift_lost_us"]
    labels = [characterise.temperature_label(temperature) for temperature in runs]
    figures["drift_errors"] = sum(figures[f"drift_to_{label}_errors"] for label in labels)
    figures["drift_bits"] = sum(figures[f"drift_to_{label}_bits"] for label in labels)
    figures["drift_held"] = min(figures[f"drift_to_{label}_held"] for label in labels)
    return figures


# The lane's calls

def train(corner, params_path):
    """The logic trained on the model at 0 ppm, then frozen by loop-hold: its codes, the model's ring at them and
    the model's mean tap spacing there."""
    folder = Path(corner.folder) / "model_train"
    binary = build(folder)
    text = simulate(binary, folder, "train", params_path, "+step=train")
    figures = figures_of(text)
    needed = ["ready", "band", "fine", "boost", "ring_mhz", "handover_ppm"]
    if any(name not in figures for name in needed) or figures["ready"] != 1:
        raise ModelBenchError(f"the training on the model did not reach ready: {figures}")
    params = model_params.read(params_path)
    ring_mhz = model_params.ring_mhz(params, int(figures["band"]), int(figures["fine"]))
    return dict(band=int(figures["band"]), fine=int(figures["fine"]), boost=int(figures["boost"]), ring_mhz=ring_mhz,
                tap_spacing_ps=model_params.tap_spacing_ps(params, ring_mhz), handover_ppm=figures["handover_ppm"],
                lsb_ppm=figures.get("lsb_ppm"))


def ctle_eye_mv(params_path, boost, bits, ui_s, skip=20):
    """The model's CTLE output eye height for a bit sequence at a bit time, measured as the lane measures its
    own (kosrin.measure.eye_height after align_waveform), the first skip bits left out."""
    params = model_params.read(params_path)
    bits = np.asarray(bits, int)
    start = 2e-9
    t, v = model_params.ctle_waveform(params, boost, bits, ui_s, start_s=start)
    first = measure.align_waveform(t, v, bits, ui_s, start, start + 20e-9, 2e-12)
    height, _ = measure.eye_height(t, v, bits[skip:], first + skip * ui_s, ui_s)
    return height * 1e3


# The bench

def spacing_params(params, folder, spacing_ui):
    """A copy of the corner's parameters with the line's cells forced to a tap spacing of spacing_ui at lock."""
    forced = dict(params)
    forced["line_delay_ratio"] = 2 * spacing_ui
    return model_params.write(Path(folder) / f"model_spacing{spacing_ui:.2f}.params", forced)


MEASURED_SAMPLER = ["sampler_noise_mv", "sampler_tau_ps", "sampler_window_ps", "sampler_aperture_ps", "clk250_delay_ps",
                    "output_delay_ps"]


def run_bench(corner):
    start, targets = drift_targets(corner.header)
    log(f"the corner runs at {start:g} C, and its link drifts to {' and '.join(f'{value:g}' for value in targets)} C")
    params = characterise.characterise(corner, targets)

    # one parameter file a drift: the corner's, with the ring's table at the target as the second
    drifts = {}
    for temperature, table in params["ring_drift"].items():
        path = Path(corner.folder) / f"model_drift_{characterise.temperature_label(temperature)}.params"
        drifts[temperature] = model_params.write(path, dict(params, ring_drift_mhz=table))

    figures = model_figures(params, params["params_path"], Path(corner.folder), drifts)
    measured = {name: params[name] for name in MEASURED_SAMPLER}
    measured["sampler_offset_sigma_mv"] = max(params["sampler_check"]["offset_sigma_mv"].values())
    measured["ring_jitter_ps"] = params["ring_jitter_ps"]
    return dict(char_cpu_s=params["char_cpu_s"], drift_char_cpu_s=params["drift_char_cpu_s"], **measured, **figures)


def model_figures(params, params_path, folder, drifts=None):
    """Every figure of the bench from one corner's parameters: the build, the runs and their measurements.

    drifts, a parameter file by target temperature, adds a drift run for each.
    """
    started = time.time()
    binary = build(folder / "model_build")
    build_s = time.time() - started

    # the runs, two at a time
    sj = [f"+sj_step={SJ_STEP_UIPP}", f"+sj_us={SJ_COUNT_US}"]
    runs = {
        "lock": (params_path, "+step=lock"),
        "jtol": (params_path, "+step=jtol", f"+edges={folder / 'locked.edges'}", *sj),
    }
    for spacing in (0.45, 0.55):
        runs[f"jtol_spacing{spacing:.2f}"] = (spacing_params(params, folder, spacing), "+step=jtol",
                                             f"+edges={folder / f'locked_{spacing:.2f}.edges'}", *sj)
    drift_runs = {temperature: f"drift_to_{characterise.temperature_label(temperature)}" for temperature in drifts or {}}
    for temperature, name in drift_runs.items():
        runs[name] = (drifts[temperature], "+step=drift", f"+drift_us={DRIFT_US:g}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(JOBS) as pool:
        futures = {name: pool.submit(simulate, binary, folder, name, *arguments) for name, arguments in runs.items()}
        texts = {name: future.result() for name, future in futures.items()}
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bits = sum(simulated_bits(text) for text in texts.values())

    figures = dict(build_s=build_s, sim_cpu_s=sim_cpu, sim_bits=bits, bits_per_cpu_s=bits / sim_cpu)

    # lock from every band, and the hand-over
    lock_us, handover, unlocked = lock_figures(case_rows(texts["lock"], LOCK_ROW))
    figures.update(lock_us=lock_us, unlocked_cases=unlocked)

    # the trained link while the ring drifts
    if drift_runs:
        figures.update(drift_figures({temperature: figures_of(texts[name]) for temperature, name in drift_runs.items()}))
        figures["drift_sim_cpu_s"] = sum(CPU_SECONDS[name] for name in drift_runs.values())

    trained = figures_of(texts["jtol"])
    if trained.get("ready") != 1:
        # A link that does not train tolerates no jitter. The figures of a locked link stay unprinted, so their
        # rows fail as not measured.
        log(f"the training at 0 ppm from band 8 ended in failure {trained.get('failure', -1):.0f}: "
            "no jitter tolerance, dither or error rate")
        figures["jtol_1mhz_uipp"] = 0.0
        if math.isfinite(handover):
            figures.update(handover_ppm=handover, handover_abs_ppm=abs(handover))
        return figures
    handover = max([value for value in (handover, trained.get("handover_ppm", math.nan)) if math.isfinite(value)], key=abs)
    figures.update(handover_ppm=handover, handover_abs_ppm=abs(handover), lsb_ppm=trained["lsb_ppm"],
                   kp=trained["kp"])

    # dither and jitter tolerance
    edges = np.loadtxt(folder / "locked.edges")
    figures["dither_ui"], figures["dither_windows"] = dither_ui(edges, trained["ui_ps"])
    figures["dither_bits"] = model_params.LOCKED_SPAN_UI
    phase, edge_ui = locked_phase(edges, trained["ui_ps"])
    figures["dither_record_ui"], figures["dither_record_bits"] = float(np.ptp(phase)), round(edge_ui * (phase.size - 1))
    figures["jtol_1mhz_uipp"], figures["jtol_bits"] = jitter_tolerance(case_rows(texts["jtol"], JTOL_ROW))

    # statistical error rate at the boost that the training chose
    if "boost" not in trained:
        raise ModelBenchError("the training printed no boost code")
    figures["boost"] = int(trained["boost"])
    figures["ber_log10"] = ber_estimate(params, figures["boost"], figures["dither_ui"])

    # tap spacing forced off half a UI: where the data samples land, and the tolerance left
    figures["tap0_offset_ui"] = trained["tap0_offset_ui"]
    figures["tap2_offset_ui"] = trained["tap2_offset_ui"]
    for spacing in (0.45, 0.55):
        key = f"{spacing:.2f}".replace(".", "")
        forced = figures_of(texts[f"jtol_spacing{spacing:.2f}"])
        if forced.get("ready") != 1:
            log(f"with taps {spacing} UI apart the link did not train")
            figures[f"jtol_1mhz_uipp_{key}"] = 0.0
            continue
        figures[f"tap0_offset_ui_{key}"] = forced["tap0_offset_ui"]
        figures[f"tap2_offset_ui_{key}"] = forced["tap2_offset_ui"]
        rows = case_rows(texts[f"jtol_spacing{spacing:.2f}"], JTOL_ROW)
        figures[f"jtol_1mhz_uipp_{key}"] = jitter_tolerance(rows)[0]
    return figures


def main():
    from .lane import Corner, LaneError
    try:
        corner = Corner()
        figures = run_bench(corner)
    except (ModelBenchError, characterise.CharacteriseError, model_params.ParamsError, LaneError, ValueError,
            OSError, RuntimeError) as error:
        log(f"model bench failed: {error}")
        return 2
    (Path(corner.folder) / "model_figures.json").write_text(json.dumps(figures, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
