"""ngspice runs for the project's command benches."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# Lines that void a run. A failed measure is reported by the caller that needs it.
FATAL = re.compile(r"^\s*(Error\b|ERROR\b|Fatal|FATAL)|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname|"
                   r"^Too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)


class SimulationError(RuntimeError):
    pass


# CPU seconds of every run by its name, for the benches' breakdowns
CPU_SECONDS = {}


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


def wait(process, minutes):
    """Exit code and CPU seconds of one child, or None for the code once it has run past minutes.

    The child is reaped with wait4, so its own CPU time is read even while other runs share the process.
    """
    deadline = time.monotonic() + minutes * 60
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, _, usage = os.wait4(process.pid, 0)
            process.returncode = -9
            return None, usage.ru_utime + usage.ru_stime
        time.sleep(0.2)


def run(deck_text, folder, name, minutes=40):
    """Run one deck in batch mode in its own folder; return the log's text or raise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment())
        returncode, cpu_s = wait(process, minutes)
    if returncode is None:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {deck}")
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + cpu_s
    print(f"ngspice {name}: {cpu_s:.1f} CPU s", file=sys.stderr, flush=True)
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode} on {deck}; see {log}")
    if found := FATAL.search(text):
        raise SimulationError(f"ngspice: '{found.group(0).strip()}' in {log}")
    return text
