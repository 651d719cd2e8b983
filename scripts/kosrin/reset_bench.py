"""The reset command bench: rx_logic in Icarus, every output bit checked for X and Z."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ICARUS = "/usr/local/bin"     # the copies in /usr/bin are older and read less SystemVerilog
FIGURES = ("unknown_outputs", "outputs_checked")


class ResetBenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name, path=ICARUS)
    if path is None:
        raise ResetBenchError(f"{name} is not installed in {ICARUS}")
    return path


def sources():
    listed = (ROOT / "rtl" / "files.f").read_text().split()
    if not listed:
        raise ResetBenchError("rtl/files.f lists no sources")
    return [ROOT / name for name in listed]


def parse(text):
    """The two figures from the bench's printout; a missing or garbled one is an error."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ResetBenchError(f"the reset bench printed {len(found)} values of {name}")
        if not re.fullmatch(r"\d+", found[0]):
            raise ResetBenchError(f"{name} reads '{found[0]}', not a count")
        figures[name] = int(found[0])
    if figures["outputs_checked"] == 0:
        raise ResetBenchError("the reset bench checked no output bits")
    return figures


def run(folder, design=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / "reset_bench.vvp"
    files = [str(path) for path in (design or sources())] + [str(ROOT / "benches" / "reset_bench.sv")]
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "reset_bench", "-o", str(compiled)] + files,
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetBenchError(f"iverilog failed:\n{build.stderr.strip()}")
    simulation = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    (folder / "vvp.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise ResetBenchError(f"vvp failed:\n{simulation.stderr.strip()}")
    return parse(simulation.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if folder is None:
        raise ResetBenchError("no run folder: set SIGNOFF_DIR or give one")
    figures = run(folder)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ResetBenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(2)
