import os
import re
import shutil
import subprocess

import pytest

from kosrin import logic_bench, model_params

ROOT = logic_bench.ROOT
CASES = ROOT / "tests" / "cases"
FIRED = re.compile(r"^\S*\s*%Error: .*Assertion failed in (\S+?):", re.M)


def build(folder, top, sources):
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed"
    command = [verilator, "--binary", "--timing", "--assert", "-Wno-fatal", "-Wno-lint", "--top-module", top,
               "-Mdir", str(folder / "obj"), "-j", "1"] + [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "obj" / f"V{top}"


def run(binary, *arguments):
    """The assertions that fired, by their names below the driver's instance, and whether the run ended."""
    result = subprocess.run([str(binary), "+verilator+error+limit+1000", *arguments], capture_output=True,
                            text=True, timeout=60)
    text = result.stdout + result.stderr
    names = {name.split(".", 2)[2] for name in FIRED.findall(text)}
    return names, "done" in result.stdout.splitlines(), text


@pytest.fixture(scope="module")
def checker(tmp_path_factory):
    return build(tmp_path_factory.mktemp("checker"), "rx_logic_checks_driver",
                 [ROOT / "rtl" / "rx_logic_checks.sv", CASES / "rx_logic_checks_driver.sv"])


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    params = model_params.write(folder / "ring.params", model_params.synthetic(200))
    binary = build(folder, "ring_driver", [ROOT / "model" / "model_pkg.sv", ROOT / "model" / "ring.sv",
                                           CASES / "ring_driver.sv"])
    return binary, params


def lint_bound(bind):
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed"
    return subprocess.run([verilator, "--lint-only", "--timing", "--top-module", "rx_logic", "-f", "rtl/files.f",
                           "rtl/rx_logic_checks.sv", str(bind)], cwd=ROOT, capture_output=True, text=True)


def test_checker_binds_into_rx_logic():
    result = lint_bound(ROOT / "rtl" / "rx_logic_bind.sv")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name, wrong", [("training.no_data_sync", "training.no_such_signal"),
                                         (".rst_n(count_rst_n)", ".rst_n(no_such_reset)")])
def test_bind_to_missing_signal_fails(tmp_path, name, wrong):
    text = (ROOT / "rtl" / "rx_logic_bind.sv").read_text()
    assert name in text
    bind = tmp_path / "bind.sv"
    bind.write_text(text.replace(name, wrong))
    assert lint_bound(bind).returncode != 0


# Each property: the sequence that must fire it, and its legal neighbour
CHECKER = [
    ("ready_with_failure", {"ready_without_failure"}, "no_clock_legal"),
    ("ready_outside_ready", {"ready_without_failure"}, "legal_training"),
    ("failure_outside_failed", {"failure_only_when_failed"}, "band_timeout_legal"),
    ("failed_without_code", {"failure_justified", "failure_only_when_failed"}, "band_timeout_legal"),
    ("band_timeout_early", {"failure_justified"}, "band_timeout_legal"),
    ("fine_timeout_on_band_limit", {"failure_justified"}, "fine_timeout_legal"),
    ("relock_timeout_on_ctle_limit", {"failure_justified"}, "relock_timeout_legal"),
    ("no_clock_unseen", {"failure_justified"}, "no_clock_legal"),
    ("clock_lost_unseen", {"failure_justified"}, "clock_lost_legal"),
    ("railed_early", {"failure_justified"}, "railed_legal"),
    ("eye_closed_open", {"failure_justified"}, "eye_closed_legal"),
    ("no_data_in_fine", {"failure_justified"}, "no_data_legal"),
    ("band_to_ready", {"state_graph"}, "legal_training"),
    ("unknown_state", {"state_graph"}, "legal_training"),
    ("train_without_start", {"start_on_training"}, "legal_training"),
    ("start_without_train", {"start_only_after_training"}, "legal_training"),
    ("start_stuck", {"start_released"}, "start_hold_longest"),
    ("hold_moving", {"codes_held"}, "hold_settling"),
    ("band_refused_highest", {"failure_justified"}, "band_refused_above"),
    ("band_refused_lowest", {"failure_justified"}, "band_refused_legal"),
    ("band_refused_without_override", {"failure_justified"}, "band_refused_legal"),
    ("band_refused_in_lock", {"failure_justified"}, "band_refused_too_fast"),
    ("link_lost_while_locked", {"failure_justified"}, "link_lost_legal"),
    ("link_lost_from_relock", {"failure_justified"}, "link_lost_data_legal"),
    ("link_lost_without_status", {"link_lost_status"}, "link_lost_legal"),
    ("lost_status_in_ready", {"link_lost_status"}, "link_lost_data_legal"),
    ("gray_rise_skip", {"rise_one_bit"}, "gray_counting"),
    ("gray_fall_skip", {"fall_one_bit"}, "gray_counting"),
]


@pytest.mark.parametrize("sequence, fires, legal", CHECKER, ids=[row[0] for row in CHECKER])
def test_checker_fires(checker, sequence, fires, legal):
    names, ended, text = run(checker, f"+sequence={sequence}")
    assert names == fires, text
    assert ended, text

    names, ended, text = run(checker, f"+sequence={legal}")
    assert names == set(), text
    assert ended, text


@pytest.mark.parametrize("sequence", ["", "+sequence=no_such_sequence"])
def test_checker_driver_refuses_bad_sequence(checker, sequence):
    names, ended, text = run(checker, *([sequence] if sequence else []))
    assert not ended and "%Fatal" in text


# word_enable copies: one edge out of step is seen once and heals, and a copy that toggles inverted,
# as the old self-toggling copies did after a slip, is seen as one that does not heal

@pytest.fixture(scope="module")
def enable_checker(tmp_path_factory):
    return build(tmp_path_factory.mktemp("enable"), "word_enable_checks_driver",
                 [ROOT / "rtl" / "rx_logic_checks.sv", CASES / "word_enable_checks_driver.sv"])


@pytest.mark.parametrize("sequence, fires", [
    ("in_step", set()),
    ("slip_one_edge", {"word_enable_agree"}),
    ("toggle_inverted", {"word_enable_agree", "word_enable_heals"}),
])
def test_word_enable_checks(enable_checker, sequence, fires):
    names, ended, text = run(enable_checker, f"+sequence={sequence}")
    assert names == fires, text
    assert ended, text
    if sequence == "slip_one_edge":
        assert text.count("word_enable_agree (") == 1, text


def test_word_enable_driver_refuses_bad_sequence(enable_checker):
    names, ended, text = run(enable_checker, "+sequence=no_such_sequence")
    assert not ended and "%Fatal" in text


# The edge counter itself, with the bind, quiet as drawn and firing with a count that is not Gray

def build_counter(folder, counter):
    sources = [line.strip() for line in (ROOT / "rtl" / "files.f").read_text().splitlines() if line.strip()]
    sources = [counter if source == "rtl/edge_counter.sv" else ROOT / source for source in sources]
    assert counter in sources, "rtl/files.f does not list rtl/edge_counter.sv"
    return build(folder, "edge_counter_driver", sources + [ROOT / "rtl" / "rx_logic_checks.sv",
                                                           ROOT / "rtl" / "rx_logic_bind.sv",
                                                           CASES / "edge_counter_driver.sv"])


COUNTER_FAULTS = [
    ("as_drawn", None, set()),
    ("rise_binary", ("rise_gray[4:1] <= rise_next ^ (rise_next >> 1);", "rise_gray[4:1] <= rise_next;"),
     {"count_checks.rise_one_bit"}),
    ("fall_binary", ("fall_gray[4:1] <= fall_next ^ (fall_next >> 1);", "fall_gray[4:1] <= fall_next;"),
     {"count_checks.fall_one_bit"}),
]


@pytest.mark.parametrize("change, fires", [row[1:] for row in COUNTER_FAULTS], ids=[row[0] for row in COUNTER_FAULTS])
def test_edge_counter_checks_bound(tmp_path, change, fires):
    text = (ROOT / "rtl" / "edge_counter.sv").read_text()
    if change is not None:
        assert change[0] in text, f"rtl/edge_counter.sv no longer holds {change[0]!r}"
        text = text.replace(change[0], change[1])
    counter = tmp_path / "edge_counter.sv"
    counter.write_text(text)
    names, ended, output = run(build_counter(tmp_path, counter))
    assert names == fires, output
    assert ended, output


RING = [
    ("frequency_above_table", {"follow.ring_in_table"}),
    ("frequency_below_table", {"follow.ring_in_table"}),
    ("fine_above_declared", {"code_mhz.fine_in_table"}),
]


@pytest.mark.parametrize("sequence, fires", RING, ids=[row[0] for row in RING])
def test_ring_fires(ring, sequence, fires):
    binary, params = ring
    names, _, text = run(binary, f"+model_params={params}", f"+sequence={sequence}")
    assert names == fires, text


def test_ring_quiet_over_every_code(ring):
    binary, params = ring
    names, ended, text = run(binary, f"+model_params={params}", "+sequence=codes_legal")
    assert names == set() and ended, text


def test_ring_follows_the_weighted_second_table(ring, tmp_path):
    binary, params = ring
    table = model_params.read(params)
    drift = model_params.write(tmp_path / "drift.params", dict(table, ring_drift_mhz=0.9 * table["ring_mhz"]))
    names, ended, text = run(binary, f"+model_params={drift}", "+sequence=drift")
    assert names == set() and ended, text
    code_mhz = model_params.ring_mhz(table, 8, 128)
    rows = [[float(word) for word in line.split()[1::2]] for line in text.splitlines() if line.startswith("weight ")]
    assert [row[0] for row in rows] == [0.0, 0.25, 0.5, 0.75, 1.0]
    for weight, weighted, _ in rows:
        assert weighted == pytest.approx((1 - 0.1 * weight) * code_mhz, rel=1e-6)
    assert rows[-1][2] == pytest.approx(0.9 * code_mhz, rel=1e-4)
    low, high = (float(word) for word in re.search(r"^range (\S+) (\S+)$", text, re.M).groups())
    assert low == pytest.approx(0.9 * table["ring_mhz"].min(), rel=1e-6)
    assert high == pytest.approx(table["ring_mhz"].max(), rel=1e-6)


def test_ring_refuses_missing_table(ring, tmp_path):
    binary, _ = ring
    names, ended, text = run(binary, f"+model_params={tmp_path / 'missing.params'}", "+sequence=codes_legal")
    assert not ended and "%Fatal" in text


# The logic bench's reading of a run

def fake_binary(folder, text, code):
    script = folder / "fake"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(0o755)
    return script


def test_bench_fails_case_on_fired_assertion(tmp_path):
    line = ("[140000000] %Error: rx_logic_checks.sv:247: Assertion failed in logic_bench.dut.checks.state_graph: "
            "rx_logic_checks: state_graph (state 2 to 7)")
    binary = fake_binary(tmp_path, f"state 1 at 0.000 us\n{line}\ndone", 0)
    case = logic_bench.Case("lock_lsb200_band0_plus300", "lock", 200, start_band=0, ppm=300)
    passed, summary, _ = logic_bench.run_case(binary, tmp_path, case)
    assert not passed and "checks.state_graph" in summary


def test_bench_stops_on_fatal_without_assertion(tmp_path):
    text = "[0] %Fatal: model_pkg.sv:52: Assertion failed in logic_bench: model parameters: garbled value"
    binary = fake_binary(tmp_path, text, 1)
    case = logic_bench.Case("idle_transmitter", "idle", 200)
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.run_case(binary, tmp_path, case)


SLIP_FIGURES = "\n".join(f"figure {name} {value}" for name, value in (
    ("slipped", 1), ("ready", 1), ("failure", 0), ("lock_us", 16.98), ("lagged", 0), ("overspeed_edges", 0)))
AGREE = ("[17000000] %Error: rx_logic_checks.sv:330: Assertion failed in logic_bench.dut.enable_checks."
         "word_enable_agree: word_enable_checks: word_enable_agree (phase 1, copies 1, phase copies 11)")


@pytest.mark.parametrize("firings, passes", [(1, True), (0, False), (2, False)])
def test_bench_counts_the_firings_a_case_expects(tmp_path, firings, passes):
    binary = fake_binary(tmp_path, "\n".join(["state 1 at 0.000 us"] + [AGREE] * firings + [SLIP_FIGURES, "done"]),
                         0)
    case = logic_bench.Case("word_enable_slip", "slip", 200, ppm=300, fires={"word_enable_agree": 1})
    passed, summary, _ = logic_bench.run_case(binary, tmp_path, case)
    assert passed == passes, summary


def test_bench_fails_a_case_with_the_mission_logic_above_its_clock(tmp_path):
    figures = SLIP_FIGURES.replace("overspeed_edges 0", "overspeed_edges 3")
    binary = fake_binary(tmp_path, "\n".join(["state 1 at 0.000 us", AGREE, figures, "done"]), 0)
    case = logic_bench.Case("word_enable_slip", "slip", 200, ppm=300, fires={"word_enable_agree": 1})
    passed, summary, _ = logic_bench.run_case(binary, tmp_path, case)
    assert not passed and "3 edges" in summary
