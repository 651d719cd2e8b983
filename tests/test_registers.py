import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = Path(__file__).parent / "cases" / "registers_bench.sv"


def parse(text):
    """Lines of numbers by their label; a bench that did not finish, or a repeated or garbled line, is an error."""
    if "done" not in text.splitlines():
        raise ValueError("the register bench did not reach its end")
    lines = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([a-z_]+)((?: \d+)+)", line)
        if match:
            if match.group(1) in lines:
                raise ValueError(f"{match.group(1)} printed twice")
            lines[match.group(1)] = [int(value) for value in match.group(2).split()]
        elif line.startswith(("loop_", "timeout_", "mode_", "control_")):
            raise ValueError(f"garbled line '{line}'")
    return lines


@pytest.fixture(scope="module")
def printout(tmp_path_factory):
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed"
    folder = tmp_path_factory.mktemp("registers")
    build = subprocess.run([verilator, "--binary", "--timing", "-Wno-fatal", "--top-module", "registers_bench",
                            f"-I{ROOT / 'benches'}", "-Mdir", str(folder), str(ROOT / "rtl" / "registers.sv"),
                            str(BENCH)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([str(folder / "Vregisters_bench")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return parse(run.stdout)


def test_loop_fields_are_clamped_when_written(printout):
    # ki_shift 15, lock bound 0, eye bound 9, imbalance 200 and Kp 24 were written
    assert printout["loop_read"] == [10, 1, 3, 128, 24]


def test_loop_settings_reach_the_logic_only_at_a_training(printout):
    assert printout["loop_before_train"] == [5, 2, 1, 96, 0]
    assert printout["loop_after_train"] == [10, 1, 3, 128, 24]


def test_time_outs_are_at_least_a_microsecond_and_act_at_once(printout):
    assert printout["timeout_read"] == [1, 1, 7, 1]
    assert printout["timeout_live"] == [1, 1, 7, 1]


def test_mode_takes_effect_in_ready_only(printout):
    assert printout["mode_before_ready"] == [0]
    assert printout["mode_in_ready"] == [2]
    assert printout["control_read"] == [2]


@pytest.mark.parametrize("text", ["loop_read 10 1 3 128 24\n", "loop_read 10 1 x\ndone\n",
                                  "mode_in_ready 2\nmode_in_ready 2\ndone\n"])
def test_parse_rejects_a_short_or_garbled_printout(text):
    with pytest.raises(ValueError):
        parse(text)
