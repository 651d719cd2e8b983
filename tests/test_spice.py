import subprocess
import sys

import pytest

from kosrin import spice

BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {seconds}:\n    pass\n"


def child(code):
    return subprocess.Popen([sys.executable, "-c", code])


def test_wait_reads_the_child_cpu_time():
    short_code, short_cpu = spice.wait(child(BUSY.format(seconds=0.3)), minutes=1)
    long_code, long_cpu = spice.wait(child(BUSY.format(seconds=0.6)), minutes=1)
    assert short_code == 0 and long_code == 0
    assert 0.3 <= short_cpu < 0.45
    assert 0.6 <= long_cpu < 0.8


def test_wait_counts_no_time_asleep():
    code, cpu = spice.wait(child("import time; time.sleep(0.5)"), minutes=1)
    assert code == 0
    assert cpu < 0.15


def test_wait_passes_the_exit_code():
    code, _ = spice.wait(child("raise SystemExit(3)"), minutes=1)
    assert code == 3


def test_wait_stops_a_child_past_its_time():
    code, _ = spice.wait(child("import time; time.sleep(30)"), minutes=0.01)
    assert code is None


def test_wait_fails_on_a_child_already_reaped():
    process = child("pass")
    process.wait()
    with pytest.raises(ChildProcessError):
        spice.wait(process, minutes=1)
