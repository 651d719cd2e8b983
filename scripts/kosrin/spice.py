"""ngspice runs for the project's command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Lines that void a run. A failed measure is reported by the caller that needs it.
FATAL = re.compile(r"^\s*(Error\b|ERROR\b|Fatal|FATAL)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname|"
                   r"^Too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "scripts" / "spiceinit"))
    env["OMP_NUM_THREADS"] = "1"
    return env


def fill(template, **fields):
    """Replace @NAME@ fields of a deck template; a field left over is an error."""
    text = Path(template).read_text() if isinstance(template, Path) else template
    for name, value in fields.items():
        text = text.replace(f"@{name.upper()}@", str(value))
    if left := re.findall(r"@[A-Z_]+@", text):
        raise SimulationError(f"deck template has unfilled fields {sorted(set(left))}")
    return text


def stop_time(seconds):
    """A transient's stop time, moved off the transmitter's picosecond grid.

    ngspice aborted with a timestep too small at exactly 97.5 ns in a CTLE run that ran clean to 97.3 ns.
    """
    return f"{seconds + 13.7e-12:.6e}"


def run(deck_text, folder, name, minutes=40):
    """Run one deck in batch mode in its own folder; return the log's text or raise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with log.open("w") as out:
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                  env=environment(), timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice ran past {minutes} minutes on {deck}") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    if found := FATAL.search(text):
        raise SimulationError(f"ngspice: '{found.group(0).strip()}' in {log}")
    return text
