"""The logic command bench: rx_logic trained on the slice model in Verilator, one run a case."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import model_params

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic_bench.sv"
TARGET_MHZ = 500.0
NOMINAL_UI_PS = 500.0
SEED = 1

# Limits the cases hold the logic to
HANDOVER_PPM = 500.0          # frequency detector's hand-over to the loop
LOCK_US = 20.0                # the architecture's lock budget
DITHER_UI = 0.07              # locked dither at the smallest LSB
TIMEOUT_FIGURES = {2: "timeout_band_us", 3: "timeout_fine_us", 4: "timeout_lock_us", 5: "timeout_ctle_us",
                   6: "timeout_lock_us"}    # sequencer state: its time-out register field
TIMEOUT_SLACK_US = 0.05       # the time-out's own registers and the state watcher, a few reference cycles
NO_CLOCK, FINE_RANGE, FINE_TIMEOUT, NO_DATA, EYE_CLOSED, LINK_LOST, BAND_REFUSED = 1, 3, 4, 5, 7, 10, 11
START_STATE, BAND_STATE, FINE_STATE, LOCK_STATE, CTLE_STATE, FAILED_STATE = 1, 2, 3, 4, 5, 8
DEAD_LINK_US = 2.5            # five lock windows of 0.512 us; loss of lock takes four, no data one
BAND_WINDOW_US = 0.256
FINE_WINDOW_US = 1.0
MISSION_MHZ = 540.0           # the ring bench's mission figure bound, which the 3.7 ns mission clock times


class LogicBenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    kind: str
    lsb_ppm: float = 200
    channel_db: int = 16
    start_band: int = 8
    ppm: float = 0.0
    options: dict = field(default_factory=dict)
    short_span: bool = False
    cold_fast: bool = False
    fires: dict = field(default_factory=dict)

    def params_name(self):
        short = "_short_span" if self.short_span else ""
        cold = "_cold_fast" if self.cold_fast else ""
        return f"synthetic_lsb{self.lsb_ppm}_{self.channel_db}db{short}{cold}.params"

    def plusargs(self, params, edges):
        arguments = [f"+case={self.kind}", f"+start_band={self.start_band}", f"+ppm={self.ppm}",
                     f"+model_params={params}", f"+model_seed={SEED}", f"+edges={edges}"]
        # a case that expects assertions to fire must run on past them
        if self.fires:
            arguments.append("+verilator+error+limit+1000")
        return arguments + [f"+{key}={value}" for key, value in self.options.items()]


def cases():
    listed = []
    for lsb in (200, 350):
        for band in (0, 15):
            for ppm in (300, -300):
                sign = "plus" if ppm > 0 else "minus"
                listed.append(Case(f"lock_lsb{lsb}_band{band}_{sign}300", "lock", lsb, start_band=band, ppm=ppm))
    listed += [
        Case("dither_lsb200", "lock", 200, ppm=300),
        Case("idle_transmitter", "idle", 200),
        Case("channel_30db", "closed", 200, channel_db=30),
        Case("stopped_clk250", "stopped", 200),
        Case("fine_unreachable", "unreachable", 200, short_span=True),
        Case("loop_rail", "rail", 200, short_span=True, options={"override_band": 7, "override_fine": 255}),
        Case("drift_to_rail", "drift", 200, options={"ramp_ppm_us": 250}),
        Case("loop_hold", "hold", 350, ppm=300),
        Case("prbs31_self_check", "prbs", 200, ppm=100, options={"inject": 5}),
        Case("clk250_counters_400mhz", "fast", 200, options={"fast_mhz": 400}),
        Case("ctle_result_skew", "skew", 200, channel_db=30),
        Case("retrain_after_no_clock", "retrain", 200, options={"retrain_state": FAILED_STATE, "retrain_us": 0}),
        Case("retrain_in_band", "retrain", 200, ppm=300, options={"retrain_state": BAND_STATE, "retrain_us": 0.5}),
    ]
    for delay in (1, 3, 9):
        listed.append(Case(f"retrain_in_fine_{delay}us", "retrain", 350, ppm=-300,
                           options={"retrain_state": FINE_STATE, "retrain_us": delay}))
    listed.append(Case("dead_link_prbs7", "dead_link", 200, ppm=100))
    for lsb in (200, 350):
        for ppm in (300, -300):
            sign = "plus" if ppm > 0 else "minus"
            listed.append(Case(f"hold_with_training_lsb{lsb}_{sign}300", "hold_train", lsb, ppm=ppm))
    for band in (2, 10):
        listed.append(Case(f"band_override_{band}_refused", "refused", 200, options={"override_band": band}))

    # The slipped copy disagrees on exactly one edge and must agree again on the next.
    listed.append(Case("word_enable_slip", "slip", 200, ppm=300, fires={"word_enable_agree": 1}))
    for band in (7, 8, 9):
        listed.append(Case(f"cold_band_{band}", "cold", 200, cold_fast=True, options={"override_band": band}))
        listed.append(Case(f"cold_band_{band}_fine128", "cold", 200, cold_fast=True,
                           options={"override_band": band, "override_fine": 128}))
    for fine in (0, 255):
        listed.append(Case(f"cold_start_fine_{fine}", "cold", 200, cold_fast=True, options={"start_fine": fine}))
    listed.append(Case("fine_timeout_frozen", "frozen", 200, ppm=300))

    # one status bit held back a reference cycle at the crossing
    listed.append(Case("loop_rail_railed_late", "rail", 200, short_span=True,
                       options={"override_band": 7, "override_fine": 255, "lag_bit": 0}))
    listed.append(Case("dead_link_no_data_late", "dead_link", 200, ppm=100, options={"lag_bit": 2}))
    listed.append(Case("word_clock_stops", "word_clock", 200, ppm=300))
    return listed
    return listed


# Short fine span: no band reaches 500 MHz

SHORT_SPAN = 0.25              # of the synthetic table's own fine span in every band
SHORT_SPAN_TOP_PPM = -700.0    # band 7 at fine 255 against 500 MHz


def short_span_params(lsb_ppm, channel_db=16):
    """synthetic(lsb_ppm) with every band's fine span cut to a quarter around its code 128, and the bands
    placed so that band 7 tops out 700 ppm under 500 MHz and band 8 starts far above it.

    synthetic() ties its band step to the fine span, so it cannot make such a table itself. Band search
    picks band 7, whose fine LSB is then a quarter of lsb_ppm.
    """
    span_lsb = SHORT_SPAN * lsb_ppm * 1e-6
    band_step = 255 * lsb_ppm * 1e-6 / 1.3
    band7_centre = TARGET_MHZ * (1 + SHORT_SPAN_TOP_PPM * 1e-6) / (1 + span_lsb * 127)
    offset = 1 + np.log(band7_centre / TARGET_MHZ) / np.log(1 + band_step)
    params = model_params.synthetic(lsb_ppm, channel_db=channel_db, band_offset_steps=offset)
    codes = np.asarray(params["ring_fine_codes"], float)
    table = np.asarray(params["ring_mhz"], float)
    centres = np.array([np.interp(128, codes, row) for row in table])
    params["ring_mhz"] = centres[:, None] * (1 + span_lsb * (codes[None, :] - 128))
    params["corner"] += "_short_span"
    short = params["ring_mhz"]
    if np.any((short.min(axis=1) <= TARGET_MHZ) & (short.max(axis=1) >= TARGET_MHZ)):
        raise LogicBenchError("the short-span table reaches 500 MHz in some band")
    return params


# Cold, fast ring: band 7 at fine 0 is 532 MHz, so only bands up to 5 hold 500 MHz and an override of
# band 7 to 9 runs the ring above the mission clock

COLD_BAND7_FINE0_MHZ = 532.0


def cold_fast_params(lsb_ppm, channel_db=16):
    """synthetic(lsb_ppm) shifted up so that band 7 at fine 0 is COLD_BAND7_FINE0_MHZ."""
    step = 255 * lsb_ppm * 1e-6 / 1.3
    offset = 1 + np.log(COLD_BAND7_FINE0_MHZ / (TARGET_MHZ * (1 - lsb_ppm * 1e-6 * 128))) / np.log(1 + step)
    params = model_params.synthetic(lsb_ppm, channel_db=channel_db, band_offset_steps=offset)
    params["corner"] += "_cold_fast"
    return params


# Measurements

def parse(text):
    """Figures and state changes from one run's printout; a garbled figure line is an error."""
    figures = {}
    for line in text.splitlines():
        if line.startswith("figure "):
            parts = line.split()
            if len(parts) != 3:
                raise LogicBenchError(f"garbled figure line '{line}'")
            try:
                figures[parts[1]] = float(parts[2])
            except ValueError:
                raise LogicBenchError(f"garbled figure line '{line}'") from None
    states = [(int(state), float(time)) for state, time in re.findall(r"^state (\d+) at (\S+) us$", text, re.M)]
    if "done" not in text.splitlines():
        raise LogicBenchError("the run did not reach its end")
    return figures, states


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise LogicBenchError(f"the run printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def offset_ppm(frequency_mhz, target_mhz=TARGET_MHZ):
    if not frequency_mhz > 0:
        raise LogicBenchError(f"no ring frequency at hand-over ({frequency_mhz} MHz)")
    return (frequency_mhz / target_mhz - 1) * 1e6


SLIP_UI = 0.25                # drift over the record that means the clock slips against the bits


def dither_ui(edge_times_ps, ui_ps):
    """The model bench's measure: the largest peak-to-peak phase of the clock edges against the transmitter's
    bit grid in any window of the lock detector's span, in UI.

    That measure takes a steady drift out, so a clock that slips against the bits is refused here.
    """
    from .model_bench import ModelBenchError, dither_ui as windowed
    try:
        dither = windowed(edge_times_ps, ui_ps)[0]
    except ModelBenchError as error:
        raise LogicBenchError(str(error)) from None
    phase = np.unwrap(2 * np.pi * np.asarray(edge_times_ps, float) / ui_ps) / (2 * np.pi)
    drift = np.polyfit(np.arange(phase.size), phase, 1)[0] * (phase.size - 1)
    if abs(drift) > SLIP_UI:
        raise LogicBenchError(f"the clock drifts {drift:+.2f} UI against the bits over the record")
    return dither


def failure_time(states):
    """The state that failed and the time spent in it, from the state changes."""
    for index, (state, time) in enumerate(states):
        if state == FAILED_STATE:
            if index == 0:
                raise LogicBenchError("the run failed before any state")
            previous, entered = states[index - 1]
            return previous, time - entered
    return None, None


def worst(values):
    """The value furthest from zero."""
    values = list(values)
    if not values:
        raise LogicBenchError("no values to take the worst of")
    return max(values, key=abs)


# Judgement of each kind of case: (passed, summary)

def judge_lock(figures, ui_ps, edges_path):
    """The hand-over is judged against four times the reference, the detector's own target."""
    ready, failure, lock_us, mhz, kp, lsb = need(figures, "ready", "failure", "lock_us", "handover_mhz", "kp",
                                                 "lsb_ppm")
    handover = offset_ppm(mhz) if mhz > 0 else float("nan")
    from_transmitter = offset_ppm(mhz, TARGET_MHZ * NOMINAL_UI_PS / ui_ps) if mhz > 0 else float("nan")
    dither = dither_ui(np.loadtxt(edges_path), ui_ps) if ready else float("nan")
    passed = (ready == 1 and failure == 0 and figures.get("ready_with_failure", 1) == 0
              and abs(handover) <= HANDOVER_PPM and 0 < lock_us <= LOCK_US)
    summary = (f"hand-over {handover:+.0f} ppm ({from_transmitter:+.0f} ppm from the transmitter), lock {lock_us:.2f} us, ready {figures.get('ready_us', -1):.2f} us, "
               f"measured LSB {lsb:.0f} ppm, Kp {kp:g}, dither {dither:.3f} UI")
    return passed, summary, dict(handover_ppm=handover, lock_us=lock_us, dither_ui=dither)


def judge_dither(figures, ui_ps, edges_path):
    passed, summary, values = judge_lock(figures, ui_ps, edges_path)
    passed = passed and values["dither_ui"] <= DITHER_UI
    return passed, summary, values


def judge_failure(code):
    def judge(figures, states):
        ready, failure, ready_us = need(figures, "ready", "failure", "ready_us")
        state, spent = failure_time(states)
        limit = figures.get(TIMEOUT_FIGURES.get(state, ""), 0.0)
        in_time = state is not None and spent <= limit + TIMEOUT_SLACK_US
        passed = ready == 0 and ready_us < 0 and failure == code and in_time
        where = f"in state {state} after {spent:.2f} us of {limit:.0f}" if state is not None else "never failed"
        return passed, f"failure {failure:.0f} (wanted {code}) {where}, ready {ready:.0f}", {}
    return judge


def judge_unreachable(state_wanted):
    """Fine out of range in the wanted state within its time-out, never locked and never ready."""
    def judge(figures, states):
        passed, summary, _ = judge_failure(FINE_RANGE)(figures, states)
        lock_us, band, fine, mhz = need(figures, "lock_us", "handover_band", "handover_fine", "handover_mhz")
        state, _ = failure_time(states)
        passed = passed and lock_us < 0 and state == state_wanted
        where = f"hand-over at band {band:.0f} fine {fine:.0f}, {offset_ppm(mhz):+.0f} ppm" if mhz > 0 else "no hand-over"
        return passed, f"{summary}, {where}, locked {'never' if lock_us < 0 else f'at {lock_us:.2f} us'}", {}
    return judge


def judge_drift(figures):
    """Locked all the way while the loop follows the rate within the fine range, unlocked after the rail."""
    ready, reached, lost, locked_end = need(figures, "ready", "rail_reached", "lost_in_range", "locked_end")
    passed = ready == 1 and reached == 1 and lost == 0 and locked_end == 0
    rail = f"rail at {figures['rail_ppm']:+.0f} ppm" if "rail_ppm" in figures else "rail never reached"
    return passed, (f"{rail}, locked low in {lost:.0f} samples below fine 250, locked {locked_end:.0f} 10 us "
                    f"after fine first read 255"), {}


def judge_hold(figures):
    ready, mission, hold, fine = need(figures, "ready", "changes_mission", "changes_hold", "hold_fine")
    passed = ready == 1 and mission > 0 and hold == 0 and figures.get("hold_ready", 0) == 1
    return passed, f"code changes {mission:.0f} in 4 us of mission, {hold:.0f} in 8 us of hold at fine {fine:.0f}", {}


def judge_prbs(figures, injected):
    synced, errors, bits = need(figures, "prbs_synced", "prbs_errors", "prbs_bits")
    passed = figures.get("ready", 0) == 1 and synced == 1 and errors == injected and bits > 0
    return passed, f"{errors:.0f} errors counted of {injected} injected in {bits:.0f} bits", {}


def judge_skew(figures, states):
    """Eye closed in the CTLE state, with eye_closed really held back past done."""
    passed, summary, _ = judge_failure(EYE_CLOSED)(figures, states)
    skewed, = need(figures, "skewed")
    state, _ = failure_time(states)
    passed = passed and skewed == 1 and state == CTLE_STATE
    return passed, f"{summary}, eye_closed {'held back' if skewed == 1 else 'never held back'}", {}


def judge_refused(figures, states):
    """The training ends in START with the refusal's code, never locked or ready."""
    passed, summary, _ = judge_failure(BAND_REFUSED)(figures, states)
    lock_us, = need(figures, "lock_us")
    state, _ = failure_time(states)
    passed = passed and state == START_STATE and lock_us < 0
    return passed, f"{summary}, refused in state {state}", {}


def judge_slip(figures):
    """The slipped copy heals: training reaches ready as in any lock case."""
    slipped, ready, failure, lock_us = need(figures, "slipped", "ready", "failure", "lock_us")
    passed = slipped == 1 and ready == 1 and failure == 0 and 0 < lock_us <= LOCK_US
    return passed, f"one copy slipped, ready {ready:.0f}, failure {failure:.0f}, lock {lock_us:.2f} us", {}


def judge_cold(figures, states):
    """On the cold, fast table a training ends in ready inside the mission bound, or refused by the guard
    (or by the fine search, which runs with the mission logic held in reset), never with the mission logic
    out of reset above the bound."""
    ready, failure, end_mhz, overspeed = need(figures, "ready", "failure", "end_mhz", "overspeed_edges")
    in_range = ready == 1 and failure == 0 and end_mhz <= MISSION_MHZ
    refused = ready == 0 and failure in (BAND_REFUSED, FINE_RANGE)
    passed = overspeed == 0 and (in_range or refused)
    state, _ = failure_time(states)
    summary = (f"ready {ready:.0f}, failure {failure:.0f}" + (f" in state {state}" if state is not None else "")
               + f", ring {end_mhz:.1f} MHz at the end, {overspeed:.0f} edges above the bound out of reset")
    return passed, summary, {}


def judge_frozen(figures, states):
    """The fine search's time-out, and no code change in the 20 us after it."""
    failure, changes = need(figures, "failure", "changes_failed")
    state, _ = failure_time(states)
    passed = failure == FINE_TIMEOUT and state == FINE_STATE and changes == 0
    return passed, f"failure {failure:.0f} in state {state}, {changes:.0f} code changes after it", {}


CLK125_PHASE_MARGIN = 0.9     # of a clk250 period, for the ring's jitter and the loop's code steps


def judge_word_clock(figures):
    """Mission resets met with clk125 high and low, the link lost, and no clk125 phase shorter than a clk250
    period less the margin."""
    high, low, failure, high_ratio, low_ratio = need(
        figures, "reset_clk125_high", "reset_clk125_low", "failure",
        "clk125_high_ratio", "clk125_low_ratio")
    passed = (high >= 1 and low >= 1 and failure == LINK_LOST
              and min(high_ratio, low_ratio) >= CLK125_PHASE_MARGIN)
    summary = (f"resets with clk125 high {high:.0f} and low {low:.0f}, then failure {failure:.0f}, shortest "
               f"high {high_ratio:.3f} and low {low_ratio:.3f} clk250 periods")
    return passed, summary, {}


def judge_retrain(figures, state_wanted, failure_wanted=0):
    """A training written in the wanted state (after the wanted failure) reaches ready as a first one would."""
    first_state, first_failure, ready, failure, lock_us, mhz = need(
        figures, "first_state", "first_failure", "ready", "failure", "lock_us", "handover_mhz")
    handover = offset_ppm(mhz) if mhz > 0 else float("nan")
    passed = (first_state == state_wanted and first_failure == failure_wanted and ready == 1 and failure == 0
              and figures.get("ready_with_failure", 1) == 0 and abs(handover) <= HANDOVER_PPM
              and 0 < lock_us <= LOCK_US)
    summary = (f"retrained in state {first_state:.0f} (failure {first_failure:.0f}), then failure {failure:.0f}, "
               f"ready {ready:.0f}, hand-over {handover:+.0f} ppm, lock {lock_us:.2f} us")
    return passed, summary, {}


def judge_dead_link(figures):
    """In sync before the stop, never again after it, and ready dropped into the link's own failure code with
    the sticky status set, within five lock windows."""
    before, resyncs, at_failure, after_us, ready, failure, lost_lock, lost_data, synced = need(
        figures, "synced_before", "resyncs", "synced_at_failure", "failed_after_stop_us", "dead_ready",
        "dead_failure", "dead_lost_lock", "dead_lost_data", "dead_synced")
    passed = (figures.get("ready", 0) == 1 and before == 1 and resyncs == 0 and at_failure == 0 and synced == 0
              and ready == 0 and failure == LINK_LOST and (lost_lock == 1 or lost_data == 1)
              and 0 <= after_us <= DEAD_LINK_US)
    summary = (f"in sync {before:.0f} before the stop, {resyncs:.0f} re-syncs after it, failure {failure:.0f} "
               f"{after_us:.2f} us after the stop, lost lock {lost_lock:.0f}, lost data {lost_data:.0f}, "
               f"ready {ready:.0f}")
    return passed, summary, {}


HOLD_MARGIN_PPM = 50.0        # beyond the table's LSB, for the integral path's wander


def judge_hold_train(figures, lsb_ppm):
    """Loop-hold written with the training: the loop moves fine while it trains, ready comes, and the codes
    then freeze at the integral path's code, which rounds down, so within an LSB of the data."""
    ready, failure, moved, frozen, held, hold_ready = need(
        figures, "ready", "failure", "training_changes", "frozen_ppm", "changes_hold", "hold_ready")
    passed = (ready == 1 and failure == 0 and moved > 0 and held == 0 and hold_ready == 1
              and abs(frozen) <= lsb_ppm + HOLD_MARGIN_PPM)
    summary = (f"ready {ready:.0f}, {moved:.0f} fine changes while training, frozen at fine "
               f"{figures.get('frozen_fine', -1):.0f}, {frozen:+.0f} ppm from the transmitter, {held:.0f} changes "
               f"in 4 us of hold")
    return passed, summary, {}


def judge_counters(figures, fast_mhz):
    band_count, fine_count, clocked = need(figures, "band_window_count", "fine_window_count", "clk125_in_band")
    band_expected = 2 * fast_mhz * BAND_WINDOW_US
    fine_expected = 2 * fast_mhz * FINE_WINDOW_US
    passed = (abs(band_count - band_expected) <= 1 and abs(fine_count - fine_expected) <= 1 and clocked == 0)
    summary = (f"clk250 at {fast_mhz:.0f} MHz: {band_count:.0f} edges in a band window ({band_expected:.1f} "
               f"expected), {fine_count:.0f} in a 1 us window ({fine_expected:.0f}), {clocked:.0f} clk125 edges "
               f"in band search")
    return passed, summary, {}


# Runs

def sources():
    listed = []
    for folder in ("model", "rtl"):
        names = (ROOT / folder / "files.f").read_text().split()
        if not names:
            raise LogicBenchError(f"{folder}/files.f lists no sources")
        listed += [str(ROOT / name) for name in names]
    # the rule checker and its bind, which rtl/files.f leaves to simulation
    listed += [str(ROOT / "rtl" / name) for name in ("rx_logic_checks.sv", "rx_logic_bind.sv")]
    return listed + [str(BENCH)]


def build(folder):
    verilator = shutil.which("verilator")
    if verilator is None:
        raise LogicBenchError("verilator is not installed")
    command = [verilator, "--binary", "--timing", "--assert", "--timescale", "1ps/1fs", "-Wno-fatal", "--top-module",
               "logic_bench", f"-I{ROOT / 'benches'}", "-Mdir", str(folder / "obj"), "-j", "2"] + sources()
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "verilator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"the Verilator build failed, see {folder / 'verilator.log'}")
    return folder / "obj" / "Vlogic_bench"


def run_case(binary, folder, case):
    params = folder / case.params_name()
    if not params.exists():
        make = short_span_params if case.short_span else cold_fast_params if case.cold_fast else model_params.synthetic
        model_params.write(params, make(case.lsb_ppm, channel_db=case.channel_db))
    edges = folder / f"{case.name}.edges"
    result = subprocess.run([str(binary)] + case.plusargs(params, edges), capture_output=True, text=True,
                            timeout=600, cwd=folder)
    (folder / f"{case.name}.log").write_text(result.stdout + result.stderr)
    fired = re.findall(r"%Error: .*Assertion failed in (\S+?):", result.stdout + result.stderr, re.M)
    counts = {}
    for path in fired:
        name = path.rsplit(".", 1)[-1]
        counts[name] = counts.get(name, 0) + 1
    if counts != case.fires:
        if not fired:
            return False, f"no assertion fired, expected {case.fires}", {}
        return False, f"assertion fired in {fired[0]} ({counts}, expected {case.fires or 'none'})", {}
    if result.returncode != 0:
        raise LogicBenchError(f"{case.name}: the simulation stopped ({result.returncode}), see {case.name}.log")
    figures, states = parse(result.stdout)
    overspeed, lagged = need(figures, "overspeed_edges", "lagged")
    if "lag_bit" in case.options and lagged < 1:
        return False, "no status change to hold back", {}
    if overspeed > 0:
        return False, f"mission logic out of reset for {overspeed:.0f} edges above {MISSION_MHZ:.0f} MHz", {}

    ui_ps = NOMINAL_UI_PS / (1 + case.ppm * 1e-6)
    if case.name.startswith("dither"):
        return judge_dither(figures, ui_ps, edges)
    if case.kind == "lock":
        return judge_lock(figures, ui_ps, edges)
    if case.kind in ("idle", "closed", "stopped"):
        code = {"idle": NO_DATA, "closed": EYE_CLOSED, "stopped": NO_CLOCK}[case.kind]
        return judge_failure(code)(figures, states)
    if case.kind == "skew":
        return judge_skew(figures, states)
    if case.kind == "retrain":
        state = case.options["retrain_state"]
        return judge_retrain(figures, state, NO_CLOCK if state == FAILED_STATE else 0)
    if case.kind == "dead_link":
        return judge_dead_link(figures)
    if case.kind == "hold_train":
        return judge_hold_train(figures, case.lsb_ppm)
    if case.kind == "refused":
        return judge_refused(figures, states)
    if case.kind == "slip":
        return judge_slip(figures)
    if case.kind == "cold":
        return judge_cold(figures, states)
    if case.kind == "frozen":
        return judge_frozen(figures, states)
    if case.kind == "word_clock":
        return judge_word_clock(figures)
    if case.kind == "unreachable":
        return judge_unreachable(FINE_STATE)(figures, states)
    if case.kind == "rail":
        return judge_unreachable(LOCK_STATE)(figures, states)
    if case.kind == "drift":
        return judge_drift(figures)
    if case.kind == "hold":
        return judge_hold(figures)
    if case.kind == "prbs":
        return judge_prbs(figures, case.options["inject"])
    return judge_counters(figures, case.options["fast_mhz"])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if folder is None:
        raise LogicBenchError("no run folder: set SIGNOFF_DIR or give one")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder)

    failures = 0
    broken = []
    handovers, locks = [], []
    dither = None
    listed = cases()
    for case in listed:
        try:
            passed, summary, values = run_case(binary, folder, case)
        except (LogicBenchError, OSError, ValueError, subprocess.TimeoutExpired) as error:
            passed, summary, values = False, f"did not run: {error}", {}
            broken.append(case.name)
        failures += not passed
        print(f"case {case.name}: {'pass' if passed else 'FAIL'}, {summary}", flush=True)
        if case.kind == "lock":
            handovers.append(values.get("handover_ppm", np.nan))
            locks.append(values.get("lock_us", -1.0))
        if case.name.startswith("dither"):
            dither = values.get("dither_ui")

    print(f"failures = {failures}")
    print(f"cases = {len(listed)}")
    # worst figures only when every lock case gave one
    if handovers and np.all(np.isfinite(handovers)):
        print(f"handover_worst_ppm = {worst(handovers):.0f}")
    if locks and min(locks) > 0:
        print(f"lock_worst_us = {max(locks):.2f}")
    if dither is not None and np.isfinite(dither):
        print(f"dither_lsb200_ui = {dither:.4f}")
    if broken:
        print(f"logic bench: {len(broken)} cases did not run: {', '.join(broken)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LogicBenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(2)
