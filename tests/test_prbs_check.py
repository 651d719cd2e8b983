import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = Path(__file__).parent / "cases" / "prbs_check_bench.sv"
FIGURES = ("synced_clean", "errors_after_clear", "injected", "errors", "bits", "synced_errors", "synced_stopped",
           "resyncs")


def parse(text):
    """Figures from the bench's printout; a missing, repeated or garbled figure is an error."""
    if "done" not in text.splitlines():
        raise ValueError("the checker bench did not reach its end")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise ValueError(f"the checker bench printed {found} for {name}")
        figures[name] = int(found[0])
    return figures


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    verilator = shutil.which("verilator")
    assert verilator is not None, "verilator is not installed"
    folder = tmp_path_factory.mktemp("prbs_check")
    sources = [ROOT / "rtl" / name for name in ("synchronizer.sv", "prbs_gen.sv", "prbs_check.sv")] + [BENCH]
    build = subprocess.run([verilator, "--binary", "--timing", "-Wno-fatal", "--top-module", "prbs_check_bench",
                            "-Mdir", str(folder)] + [str(path) for path in sources], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return folder / "Vprbs_check_bench"


@pytest.mark.parametrize("mode", ["prbs7", "prbs31"])
def test_checker_counts_every_flipped_bit_and_never_syncs_on_zeros(bench, mode):
    run = subprocess.run([str(bench), f"+mode={mode}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)

    assert figures["synced_clean"] == 1
    assert figures["errors_after_clear"] == 0
    assert figures["injected"] == 900
    assert figures["errors"] == 900
    assert figures["synced_errors"] == 1
    # 316 words reach the counters after the clear, give or take the words in the pipeline
    assert figures["bits"] % 16 == 0 and 16 * 310 <= figures["bits"] <= 16 * 320
    assert figures["synced_stopped"] == 0
    assert figures["resyncs"] == 0


def test_missing_mode_fails(bench):
    run = subprocess.run([str(bench)], capture_output=True, text=True, timeout=120)

    assert run.returncode != 0


@pytest.mark.parametrize("text", ["errors 900\n", "synced_clean 1\ndone\n",
                                  "\n".join(f"{name} 1" for name in FIGURES).replace("errors 1", "errors x") + "\ndone\n"])
def test_parse_rejects_a_short_or_garbled_printout(text):
    with pytest.raises(ValueError):
        parse(text)
