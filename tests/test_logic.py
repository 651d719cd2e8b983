import os
import shutil
import subprocess

import numpy as np
import pytest

from kosrin import logic_bench as bench

ROOT = bench.ROOT


# The RTL as the flow and the benches read it

def test_yosys_reads_rtl():
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not installed"
    result = subprocess.run(
        [yosys, "-q", "-p", "read_slang -f rtl/files.f; hierarchy -top rx_logic; proc; check -assert"],
        cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))

    assert result.returncode == 0, result.stdout + result.stderr


def test_verilator_lints_rtl():
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed"
    result = subprocess.run(
        [verilator, "--lint-only", "-Wall", "-Wno-DECLFILENAME",
         "--top-module", "rx_logic", "-f", "rtl/files.f"], cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 0, result.stderr


# Dither

def clock_edges(ui_ps, phase_ui):
    """clk250 rising edges every 8 UI, shifted by phase_ui[n] UI."""
    phase_ui = np.asarray(phase_ui)
    return (np.arange(phase_ui.size) * 8 + phase_ui) * ui_ps


def triangle(count, peak_to_peak, period=12):
    position = (np.arange(count) % period) / period
    return peak_to_peak * (2 * np.abs(position - 0.5) - 0.5)


@pytest.mark.parametrize("peak_to_peak", [0.06, 0.12])
def test_dither_of_a_triangle(peak_to_peak):
    edges = clock_edges(500.0, 0.2 + triangle(1100, peak_to_peak))

    assert bench.dither_ui(edges, 500.0) == pytest.approx(peak_to_peak, abs=1e-3)


def test_dither_across_the_bit_boundary():
    edges = clock_edges(499.85, 0.49 + triangle(1100, 0.06))

    assert bench.dither_ui(edges, 499.85) == pytest.approx(0.06, abs=1e-3)


def test_dither_against_the_wrong_bit_time_is_a_slip():
    edges = clock_edges(500.0, triangle(1100, 0.06))

    with pytest.raises(bench.LogicBenchError):
        bench.dither_ui(edges, 500.0 * (1 + 300e-6))
    # eight windows of 1024 UI need 1024 edges of clk250
    with pytest.raises(bench.LogicBenchError):
        bench.dither_ui(clock_edges(500.0, triangle(1000, 0.06)), 500.0)


@pytest.mark.parametrize("edges", [[], [1.0, 2.0], np.r_[clock_edges(500, np.zeros(100)), np.nan],
                                   clock_edges(500, np.zeros(100))[::-1]])
def test_dither_rejects_garbled_edges(edges):
    with pytest.raises(bench.LogicBenchError):
        bench.dither_ui(edges, 500.0)


# Hand-over and worst values

def test_offset_ppm_signs():
    assert bench.offset_ppm(500.25) == pytest.approx(500.0)
    assert bench.offset_ppm(499.75) == pytest.approx(-500.0)


def test_offset_ppm_without_a_frequency_fails():
    with pytest.raises(bench.LogicBenchError):
        bench.offset_ppm(0.0)


def test_worst_in_both_orders():
    assert bench.worst([-400.0, 100.0]) == -400.0
    assert bench.worst([100.0, -400.0]) == -400.0
    assert bench.worst([400.0, -100.0]) == 400.0


# Printout

RUN = """state 1 at 0.032 us
state 2 at 0.296 us
state 8 at 0.640 us
figure ready 0
figure failure 1
figure timeout_band_us 4
done
"""


def test_parse_reads_figures_and_states():
    figures, states = bench.parse(RUN)

    assert figures == {"ready": 0.0, "failure": 1.0, "timeout_band_us": 4.0}
    assert states == [(1, 0.032), (2, 0.296), (8, 0.64)]


@pytest.mark.parametrize("text", [RUN.replace("done\n", ""), RUN.replace("figure ready 0", "figure ready"),
                                  RUN.replace("figure failure 1", "figure failure one")])
def test_parse_rejects_garbled_runs(text):
    with pytest.raises(bench.LogicBenchError):
        bench.parse(text)


def test_failure_time_is_spent_in_the_failing_state():
    state, spent = bench.failure_time([(1, 0.032), (2, 0.296), (8, 0.640)])

    assert state == 2
    assert spent == pytest.approx(0.344)


# Judgement of the failure cases

def judged(code, **changes):
    figures = {"ready": 0.0, "ready_us": -1.0, "failure": 1.0, "timeout_band_us": 4.0, **changes}
    states = [(1, 0.032), (2, 0.296), (8, 0.640)]
    return bench.judge_failure(code)(figures, states)[0]


def test_failure_case_passes_on_its_own_code():
    assert judged(bench.NO_CLOCK)


def test_failure_case_fails_on_another_code():
    assert not judged(bench.NO_DATA)


def test_failure_case_fails_when_ready():
    assert not judged(bench.NO_CLOCK, ready=1.0)
    assert not judged(bench.NO_CLOCK, ready_us=20.8)


def test_failure_case_fails_after_its_time_out():
    figures = {"ready": 0.0, "ready_us": -1.0, "failure": 1.0, "timeout_band_us": 4.0}
    late = [(1, 0.032), (2, 0.296), (8, 4.5)]

    assert bench.judge_failure(bench.NO_CLOCK)(figures, late)[0] is False


# A ring that cannot reach 500 MHz

def test_short_span_table_reaches_500_mhz_in_no_band():
    table = np.asarray(bench.short_span_params(200)["ring_mhz"])

    assert table[7, -1] == pytest.approx(500.0 * (1 - 700e-6), rel=1e-9)
    assert table[8, 0] > 500.0
    assert not np.any((table.min(axis=1) <= 500.0) & (table.max(axis=1) >= 500.0))


def test_short_span_table_has_a_quarter_of_the_lsb():
    params = bench.short_span_params(200)
    codes = np.asarray(params["ring_fine_codes"], float)
    for row in np.asarray(params["ring_mhz"]):
        slope_ppm = np.polyfit(codes, row, 1)[0] / np.interp(128, codes, row) * 1e6

        assert slope_ppm == pytest.approx(50.0, rel=1e-6)


def unreachable(state, **changes):
    figures = {"ready": 0.0, "ready_us": -1.0, "failure": 3.0, "timeout_fine_us": 24.0, "timeout_lock_us": 12.0,
               "lock_us": -1.0, "handover_band": 0.0, "handover_fine": 0.0, "handover_mhz": 0.0, **changes}
    states = [(1, 0.024), (2, 0.096), (3, 1.752), (8, 12.664)]
    return bench.judge_unreachable(state)(figures, states)[0]


def test_unreachable_passes_on_fine_out_of_range_in_its_state():
    assert unreachable(bench.FINE_STATE)


def test_unreachable_fails_in_another_state_or_on_another_code():
    assert not unreachable(bench.LOCK_STATE)
    assert not unreachable(bench.FINE_STATE, failure=6.0)


def test_unreachable_fails_when_ever_locked_or_ready():
    assert not unreachable(bench.FINE_STATE, lock_us=13.3)
    assert not unreachable(bench.FINE_STATE, ready=1.0, ready_us=20.8)


def test_drift_needs_lock_in_range_and_none_after_the_rail():
    figures = {"ready": 1.0, "rail_reached": 1.0, "rail_ppm": 5400.0, "lost_in_range": 0.0, "locked_end": 0.0}

    assert bench.judge_drift(figures)[0]
    assert not bench.judge_drift({**figures, "locked_end": 1.0})[0]
    assert not bench.judge_drift({**figures, "lost_in_range": 3.0})[0]
    assert not bench.judge_drift({**figures, "rail_reached": 0.0})[0]


# Judgement of the counter, PRBS and hold cases

COUNTERS = {"band_window_count": 205.0, "fine_window_count": 800.0, "clk125_in_band": 0.0}


def test_counters_at_400_mhz_pass():
    assert bench.judge_counters(COUNTERS, 400.0)[0]


@pytest.mark.parametrize("change", [{"band_window_count": 207.0}, {"band_window_count": 102.0},
                                    {"fine_window_count": 400.0}, {"clk125_in_band": 3.0}])
def test_counters_fail_on_a_wrong_count_or_a_running_clk125(change):
    assert not bench.judge_counters({**COUNTERS, **change}, 400.0)[0]


def test_prbs_needs_exactly_the_injected_count():
    figures = {"ready": 1.0, "prbs_synced": 1.0, "prbs_errors": 5.0, "prbs_bits": 16000.0}

    assert bench.judge_prbs(figures, 5)[0]
    assert not bench.judge_prbs({**figures, "prbs_errors": 15.0}, 5)[0]
    assert not bench.judge_prbs({**figures, "prbs_synced": 0.0}, 5)[0]


def test_hold_needs_changes_before_and_none_during():
    figures = {"ready": 1.0, "changes_mission": 196.0, "changes_hold": 0.0, "hold_fine": 225.0, "hold_ready": 1.0}

    assert bench.judge_hold(figures)[0]
    assert not bench.judge_hold({**figures, "changes_hold": 1.0})[0]
    assert not bench.judge_hold({**figures, "changes_mission": 0.0})[0]


def test_missing_figure_fails():
    with pytest.raises(bench.LogicBenchError, match="prbs_bits"):
        bench.judge_prbs({"ready": 1.0, "prbs_synced": 1.0, "prbs_errors": 5.0}, 5)


def test_case_list_holds_the_required_cases():
    names = [case.name for case in bench.cases()]

    assert len(names) == len(set(names)) >= 6
    for needed in ("idle_transmitter", "channel_30db", "stopped_clk250", "loop_hold", "prbs31_self_check",
                   "clk250_counters_400mhz", "dither_lsb200", "fine_unreachable", "loop_rail",
                   "drift_to_rail"):
        assert needed in names
    assert {case.lsb_ppm for case in bench.cases() if case.kind == "lock"} == {200, 350}
    assert {case.start_band for case in bench.cases() if case.kind == "lock"} >= {0, 15}


# Judgement of the sequence cases

def test_case_list_holds_the_sequence_cases():
    listed = {case.name: case for case in bench.cases()}

    for needed in ("ctle_result_skew", "retrain_after_no_clock", "retrain_in_band", "retrain_in_fine_1us",
                   "retrain_in_fine_3us", "retrain_in_fine_9us", "dead_link_prbs7", "band_override_2_refused",
                   "band_override_10_refused"):
        assert needed in listed
    hold = [case for case in listed.values() if case.kind == "hold_train"]
    assert {(case.lsb_ppm, case.ppm) for case in hold} == {(200, 300), (200, -300), (350, 300), (350, -300)}
    assert listed["loop_rail"].options["override_band"] == 7


def refused(**changes):
    figures = {"ready": 0.0, "ready_us": -1.0, "failure": 11.0, "lock_us": -1.0, **changes}
    states = [(1, 0.024), (8, 0.032)]
    return bench.judge_refused(figures, states)[0]


def test_refused_override_passes_on_its_code_in_start():
    assert refused()


def test_refused_override_fails_on_another_code_or_when_ready():
    assert not refused(failure=3.0)
    assert not refused(ready=1.0, ready_us=20.8)
    assert not refused(lock_us=16.4)


def test_refusal_after_start_fails():
    figures = {"ready": 0.0, "ready_us": -1.0, "failure": 11.0, "lock_us": -1.0, "timeout_fine_us": 24.0}

    assert not bench.judge_refused(figures, [(1, 0.024), (2, 0.096), (3, 1.7), (8, 2.0)])[0]


RETRAIN = {"first_state": 3.0, "first_failure": 0.0, "ready": 1.0, "failure": 0.0, "ready_with_failure": 0.0,
           "lock_us": 16.38, "handover_mhz": 499.9}


def test_retrain_passes_when_ready_from_the_wanted_state():
    assert bench.judge_retrain(RETRAIN, bench.FINE_STATE)[0]
    after = {**RETRAIN, "first_state": 8.0, "first_failure": 1.0}
    assert bench.judge_retrain(after, bench.FAILED_STATE, bench.NO_CLOCK)[0]


@pytest.mark.parametrize("change", [{"first_state": 2.0}, {"ready": 0.0}, {"failure": 2.0},
                                    {"handover_mhz": 500.3}, {"lock_us": -1.0}, {"ready_with_failure": 1.0}])
def test_retrain_fails_on_a_wrong_state_failure_or_hand_over(change):
    assert not bench.judge_retrain({**RETRAIN, **change}, bench.FINE_STATE)[0]


def test_retrain_after_the_wrong_failure_fails():
    after = {**RETRAIN, "first_state": 8.0, "first_failure": 2.0}

    assert not bench.judge_retrain(after, bench.FAILED_STATE, bench.NO_CLOCK)[0]


DEAD = {"ready": 1.0, "synced_before": 1.0, "resyncs": 0.0, "synced_at_failure": 0.0, "failed_after_stop_us": 0.86,
        "dead_ready": 0.0, "dead_failure": 10.0, "dead_lost_lock": 0.0, "dead_lost_data": 1.0, "dead_synced": 0.0}


def test_dead_link_passes_on_the_link_code_with_sticky_status():
    assert bench.judge_dead_link(DEAD)[0]
    assert bench.judge_dead_link({**DEAD, "dead_lost_lock": 1.0, "dead_lost_data": 0.0})[0]


@pytest.mark.parametrize("change", [{"resyncs": 1.0}, {"synced_at_failure": 1.0}, {"dead_ready": 1.0},
                                    {"dead_failure": 5.0}, {"dead_lost_data": 0.0}, {"synced_before": 0.0},
                                    {"failed_after_stop_us": -1.0}, {"failed_after_stop_us": 5.0},
                                    {"dead_synced": 1.0}])
def test_dead_link_fails_on_a_resync_a_late_failure_or_no_sticky_status(change):
    assert not bench.judge_dead_link({**DEAD, **change})[0]


def test_dead_link_without_its_figures_fails():
    with pytest.raises(bench.LogicBenchError, match="resyncs"):
        bench.judge_dead_link({key: value for key, value in DEAD.items() if key != "resyncs"})


HOLD = {"ready": 1.0, "failure": 0.0, "training_changes": 1440.0, "frozen_fine": 226.0, "frozen_ppm": -130.0,
        "changes_hold": 0.0, "hold_ready": 1.0}


def test_hold_with_training_passes_when_the_loop_trained_first():
    assert bench.judge_hold_train(HOLD, 200)[0]
    assert bench.judge_hold_train({**HOLD, "frozen_ppm": -191.0}, 350)[0]


def test_hold_offset_bound_follows_the_lsb():
    assert not bench.judge_hold_train({**HOLD, "frozen_ppm": -300.0}, 200)[0]
    assert bench.judge_hold_train({**HOLD, "frozen_ppm": -300.0}, 350)[0]


@pytest.mark.parametrize("change", [{"training_changes": 0.0}, {"frozen_ppm": -452.0}, {"frozen_ppm": 452.0},
                                    {"changes_hold": 2.0}, {"ready": 0.0}, {"hold_ready": 0.0}])
def test_hold_with_training_fails_on_frozen_codes_or_an_offset(change):
    assert not bench.judge_hold_train({**HOLD, **change}, 350)[0]


def skew(states=((1, 0.024), (2, 0.096), (3, 1.7), (4, 14.8), (5, 16.4), (8, 24.3)), **changes):
    figures = {"ready": 0.0, "ready_us": -1.0, "failure": 7.0, "timeout_ctle_us": 16.0, "timeout_lock_us": 12.0,
               "skewed": 1.0, **changes}
    return bench.judge_skew(figures, list(states))[0]


def test_skewed_result_passes_on_eye_closed_in_the_ctle_state():
    assert skew()


def test_skewed_result_fails_unless_held_back_closed_and_in_the_ctle_state():
    assert not skew(skewed=0.0)
    assert not skew(failure=0.0, ready=1.0, ready_us=26.4)
    assert not skew(states=((1, 0.024), (2, 0.096), (3, 1.7), (4, 14.8), (8, 20.0)))


# Judgement of the repair cases

def test_cold_fast_table_puts_band_7_fine_0_at_532_mhz():
    params = bench.cold_fast_params(200)
    table = np.asarray(params["ring_mhz"])
    holds = (table.min(axis=1) <= 500.0) & (table.max(axis=1) >= 500.0)

    assert table[7, 0] == pytest.approx(532.0, rel=1e-9)
    assert list(np.flatnonzero(holds)) == [5]
    assert table[9, -1] > 600.0


def test_case_list_holds_the_repair_cases():
    listed = {case.name: case for case in bench.cases()}

    for band in (7, 8, 9):
        assert listed[f"cold_band_{band}"].cold_fast
        assert listed[f"cold_band_{band}_fine128"].options == {"override_band": band, "override_fine": 128}
    assert listed["cold_start_fine_0"].options == {"start_fine": 0}
    assert listed["cold_start_fine_255"].options == {"start_fine": 255}
    assert listed["word_enable_slip"].fires == {"word_enable_agree": 1}
    assert "+verilator+error+limit+1000" in listed["word_enable_slip"].plusargs("p", "e")
    assert "+verilator+error+limit+1000" not in listed["loop_rail"].plusargs("p", "e")
    for name in ("fine_timeout_frozen", "loop_rail_railed_late", "dead_link_no_data_late", "word_clock_stops"):
        assert name in listed


COLD = {"ready": 1.0, "failure": 0.0, "end_mhz": 499.6, "overspeed_edges": 0.0}


def test_cold_passes_in_ready_inside_the_bound_or_refused():
    assert bench.judge_cold(COLD, [])[0]
    refused = {**COLD, "ready": 0.0, "failure": 11.0, "end_mhz": 567.4}
    assert bench.judge_cold(refused, [(1, 0.0), (4, 0.1), (8, 0.5)])[0]
    out_of_range = {**COLD, "ready": 0.0, "failure": 3.0, "end_mhz": 552.9}
    assert bench.judge_cold(out_of_range, [(1, 0.0), (3, 0.1), (8, 15.0)])[0]


@pytest.mark.parametrize("change", [{"overspeed_edges": 1.0}, {"end_mhz": 541.0}, {"ready": 0.0, "failure": 5.0},
                                    {"ready": 0.0, "failure": 0.0}])
def test_cold_fails_above_the_bound_or_on_another_code(change):
    assert not bench.judge_cold({**COLD, **change}, [(1, 0.0), (4, 0.1), (8, 0.5)])[0]


def test_cold_without_its_figures_fails():
    with pytest.raises(bench.LogicBenchError, match="overspeed_edges"):
        bench.judge_cold({"ready": 1.0, "failure": 0.0, "end_mhz": 500.0}, [])


def test_frozen_needs_the_fine_time_out_and_no_change():
    states = [(1, 0.0), (2, 0.1), (3, 0.5), (8, 1.5)]

    assert bench.judge_frozen({"failure": 4.0, "changes_failed": 0.0}, states)[0]
    assert not bench.judge_frozen({"failure": 4.0, "changes_failed": 2.0}, states)[0]
    assert not bench.judge_frozen({"failure": 3.0, "changes_failed": 0.0}, states)[0]
    assert not bench.judge_frozen({"failure": 4.0, "changes_failed": 0.0}, [(1, 0.0), (2, 0.1), (8, 0.5)])[0]
    with pytest.raises(bench.LogicBenchError, match="changes_failed"):
        bench.judge_frozen({"failure": 4.0}, states)


WORD_CLOCK = {"reset_clk125_high": 1.0, "reset_clk125_low": 1.0, "failure": 10.0, "clk125_high_ratio": 1.0,
              "clk125_low_ratio": 0.98}


def test_word_clock_passes_with_both_levels_and_whole_phases():
    assert bench.judge_word_clock(WORD_CLOCK)[0]


@pytest.mark.parametrize("change", [{"reset_clk125_low": 0.0}, {"reset_clk125_high": 0.0}, {"failure": 0.0},
                                    {"clk125_high_ratio": 0.45}, {"clk125_low_ratio": 0.45}])
def test_word_clock_fails_on_a_short_phase_or_a_missing_level(change):
    assert not bench.judge_word_clock({**WORD_CLOCK, **change})[0]


def test_word_clock_without_its_figures_fails():
    with pytest.raises(bench.LogicBenchError, match="clk125_low_ratio"):
        bench.judge_word_clock({key: value for key, value in WORD_CLOCK.items() if key != "clk125_low_ratio"})


def test_slip_needs_ready_after_the_slip():
    figures = {"slipped": 1.0, "ready": 1.0, "failure": 0.0, "lock_us": 16.98}

    assert bench.judge_slip(figures)[0]
    assert not bench.judge_slip({**figures, "ready": 0.0, "failure": 5.0})[0]
    assert not bench.judge_slip({**figures, "slipped": 0.0})[0]
    with pytest.raises(bench.LogicBenchError, match="slipped"):
        bench.judge_slip({"ready": 1.0, "failure": 0.0, "lock_us": 16.98})
