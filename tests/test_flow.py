from pathlib import Path

import pytest

from kosrin import flow

CASES = Path(__file__).parent / "cases"


def test_final_report_reads_both_signs_at_both_corners():
    figures = flow.parse_final((CASES / "flow_final.rpt").read_text())

    assert figures == {"setup_slack_slow_ns": -17.0312, "hold_slack_slow_ns": 0.125,
                       "setup_slack_fast_ns": -2.5, "hold_slack_fast_ns": -0.041,
                       "cells": 10225, "flops": 1382, "antenna_violations": 2}


def test_final_report_keeps_corners_apart():
    text = (CASES / "flow_final.rpt").read_text()
    swapped = text.replace("_slow ", "_tmp ").replace("_fast ", "_slow ").replace("_tmp ", "_fast ")

    figures = flow.parse_final(swapped)

    assert figures["setup_slack_slow_ns"] == -2.5
    assert figures["setup_slack_fast_ns"] == -17.0312


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("hold_slack_fast -0.0410\n", ""),
    lambda text: text.replace("-17.0312", "-17.0312 ns"),
    lambda text: text.replace("0.1250", "1e+30"),
    lambda text: text.replace("flops 1382", "flops 0"),
    lambda text: text.replace("antennas 2\n", ""),
    lambda text: text.replace("antennas 2", "antennas -1"),
    lambda text: text.replace("antennas 2", "antennas 2.5"),
    lambda text: text + "setup_slack_slow 1.0\n",
    lambda text: "",
])
def test_final_report_missing_or_garbled_fails(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_final(edit((CASES / "flow_final.rpt").read_text()))


def test_derate_from_plain_commands():
    assert flow.parse_derate((CASES / "flow_final.sdc").read_text()) == 5.0


def test_derate_takes_the_smallest_margin_in_either_order():
    text = (CASES / "flow_final_split.sdc").read_text()

    assert flow.parse_derate(text) == 2.0
    assert flow.parse_derate("\n".join(reversed(text.splitlines()))) == 2.0


@pytest.mark.parametrize("text", [
    "set_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late 1.05\n",
    "set_timing_derate -early -late 0.95\n",
    "",
])
def test_derate_missing_a_side_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_derate(text)


def test_route_violations_from_metrics():
    assert flow.parse_route((CASES / "flow_route.json").read_text()) == 3


@pytest.mark.parametrize("text", ["{}", "{\"detailedroute__route__drc_errors\": \"none\"}", "not json", "[]"])
def test_route_metrics_missing_or_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route(text)


def test_stage_timer():
    wall, cpu = flow.parse_stage_log((CASES / "flow_stage.log").read_text())

    assert wall == pytest.approx(3723.5)
    assert cpu == pytest.approx(3734.0)


def test_stage_timer_short_form():
    wall, cpu = flow.parse_stage_log("Elapsed time: 0:01.44[h:]min:sec. CPU time: user 1.26 sys 0.14 (98%).\n")

    assert wall == pytest.approx(1.44)
    assert cpu == pytest.approx(1.40)


def test_stage_log_without_timer_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_stage_log("[INFO DRT-0198] Complete detail routing.\n")


def test_whole_flow_time():
    wall, cpu = flow.parse_time((CASES / "flow_time.txt").read_text())

    assert wall == pytest.approx(683.45)
    assert cpu == pytest.approx(1230.75)


def test_whole_flow_time_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_time((CASES / "flow_time.txt").read_text().replace("User time", "User"))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.collect(tmp_path)


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))

    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run(tmp_path / "run")


def test_synthesis_cell_count():
    assert flow.parse_synth_stat((CASES / "flow_synth_stat.txt").read_text()) == 10154


def test_synthesis_statistics_without_count_fail():
    text = (CASES / "flow_synth_stat.txt").read_text()

    with pytest.raises(flow.FlowError):
        flow.parse_synth_stat(text.replace(" cells\n", " instances\n"))


def test_final_report_reads_slack_by_clock():
    text = (CASES / "flow_final.rpt").read_text()
    text += "setup_slack_slow_clk250_count -1.3734\nhold_slack_fast_clk125 0.0434\n"

    figures = flow.parse_final(text)

    assert figures["setup_slack_slow_clk250_count_ns"] == -1.3734
    assert figures["hold_slack_fast_clk125_ns"] == 0.0434
    assert figures["setup_slack_slow_ns"] == -17.0312


@pytest.mark.parametrize("available, threads", [(8, 3), (6, 3), (5, 2), (4, 2), (3, 1), (2, 1), (1, 1)])
def test_flow_threads_follow_the_cores(available, threads):
    assert flow.flow_threads(available) == threads


def test_flow_threads_without_cores_fail():
    with pytest.raises(flow.FlowError):
        flow.flow_threads(0)
