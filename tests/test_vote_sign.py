import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = Path(__file__).parent / "cases" / "vote_sign_bench.sv"
COUNTS = ("checked", "mismatches", "ups", "downs", "ties")
KNOWN = ("all_late", "all_early", "one_each", "none")


def parse(text):
    """Known-answer flags and counts from the bench's printout; a missing or garbled line is an error."""
    if "done" not in text.splitlines():
        raise ValueError("the vote sign bench did not reach its end")
    figures = {}
    for name in KNOWN:
        found = re.findall(rf"^{name} ([01]) ([01])$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"the vote sign bench printed {found} for {name}")
        figures[name] = tuple(int(flag) for flag in found[0])
    for name in COUNTS:
        found = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise ValueError(f"the vote sign bench printed {found} for {name}")
        figures[name] = int(found[0])
    return figures


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed"
    folder = tmp_path_factory.mktemp("vote_sign")
    sources = [ROOT / "rtl" / name for name in ("synchronizer.sv", "pair_accumulator.sv", "bb_loop.sv")] + [BENCH]
    build = subprocess.run([verilator, "--binary", "--timing", "-Wno-fatal", "--top-module", "vote_sign_bench",
                            "-Mdir", str(folder)] + [str(path) for path in sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return folder / "Vvote_sign_bench"


def test_sign_matches_the_count_of_votes(bench):
    run = subprocess.run([str(bench), "+words=20000"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)

    assert figures["all_late"] == (1, 0)
    assert figures["all_early"] == (0, 1)
    assert figures["one_each"] == (0, 0)
    assert figures["none"] == (0, 0)
    assert figures["checked"] == 20000
    assert figures["mismatches"] == 0
    # every outcome is exercised
    assert min(figures["ups"], figures["downs"], figures["ties"]) > 1000


def test_missing_word_count_fails(bench):
    run = subprocess.run([str(bench)], capture_output=True, text=True, timeout=120)

    assert run.returncode != 0


def test_garbled_printout_is_refused():
    with pytest.raises(ValueError):
        parse("all_late 1 0\nchecked 5\ndone\n")
    with pytest.raises(ValueError):
        parse("all_late 1 0\nall_early 0 1\none_each 0 0\nnone 0 0\nchecked 5\nmismatches 0\nups x\n"
              "downs 1\nties 1\ndone\n")
