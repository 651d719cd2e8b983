"""The flow command bench: rx_logic through the stock OpenROAD flow, figures from its final reports."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "config.mk"
NUM_CORES = 3                 # threads on a machine of six cores or more


def flow_threads(available):
    """Threads for the flow. Sign-off runs one job a core, so on a small machine the flow
    shares its cores with other benches, and threads past its share only spin: on two cores
    three threads took 1,528 CPU s of detailed routing at 133 % and ran past the time-out."""
    if available < 1:
        raise FlowError(f"{available} cores are available")
    return NUM_CORES if available >= 6 else max(1, available // 2)
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
UNCONSTRAINED = 1e20          # OpenSTA's worst slack where no path is timed


class FlowError(RuntimeError):
    pass


def folders(work):
    tail = Path("sky130hd") / "kosrin" / "base"
    return {name: Path(work) / name / tail for name in ("results", "reports", "logs")}


# reports

def parse_final(text):
    """Slack per corner, the cell and flop counts and the antenna check from the final session's own report."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(rf"(\w+) ({NUMBER})", line.strip())
        if match is None:
            raise FlowError(f"unparsed line in the final report: '{line}'")
        if match[1] in values:
            raise FlowError(f"{match[1]} is reported twice")
        values[match[1]] = float(match[2])

    figures = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            key = f"{check}_slack_{corner}"
            if key not in values:
                raise FlowError(f"the final report has no {key}")
            if abs(values[key]) >= UNCONSTRAINED:
                raise FlowError(f"{key} reads {values[key]:g}: no path was timed")
            figures[f"{key}_ns"] = values[key]
    for key, value in values.items():
        if re.fullmatch(r"(setup|hold)_slack_(slow|fast)_\w+", key):
            if abs(value) >= UNCONSTRAINED:
                raise FlowError(f"{key} reads {value:g}: no path was timed")
            figures[f"{key}_ns"] = value
    for key in ("cells", "flops"):
        if key not in values or values[key] <= 0 or values[key] != int(values[key]):
            raise FlowError(f"the final report has no count of {key}")
        figures[key] = int(values[key])
    if "antennas" not in values or values["antennas"] < 0 or values["antennas"] != int(values["antennas"]):
        raise FlowError("the final report has no antenna check")
    figures["antenna_violations"] = int(values["antennas"])
    return figures


def parse_derate(sdc):
    """The smaller of the late and early derates on cells and nets, in percent, as the session wrote them."""
    found = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(sides) != 1 or len(values) != 1:
            raise FlowError(f"unparsed derate: '{line}'")
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        derate = float(values[0])
        margin = derate - 1 if sides[0] == "late" else 1 - derate
        for kind in kinds:
            key = (sides[0], kind)
            found[key] = min(found.get(key, margin), margin)

    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell", "net") if (side, kind) not in found]
    if missing:
        raise FlowError(f"the final session applied no derate for {', '.join(missing)} delays")
    return round(100 * min(found.values()), 3)


def parse_synth_stat(text):
    """Cell count of the synthesised netlist from Yosys's statistics."""
    found = re.findall(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"the synthesis statistics give {len(found)} cell counts")
    return int(found[0])


def parse_route(metrics):
    """Detailed routing's violation count from its metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(data, dict) or not isinstance(data.get(key), int) or data[key] < 0:
        raise FlowError(f"the routing metrics have no {key}")
    return data[key]


def parse_stage_log(text):
    """Wall and CPU seconds that the flow's timer printed at the end of one stage's log."""
    found = re.findall(rf"Elapsed time: (?:(\d+):)?(\d+):({NUMBER})\[h:\]min:sec\. "
                       rf"CPU time: user ({NUMBER}) sys ({NUMBER})", text)
    if len(found) != 1:
        raise FlowError(f"a stage log has {len(found)} timer lines")
    hours, minutes, seconds, user, system = found[0]
    wall = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return wall, float(user) + float(system)


def parse_time(text):
    """Wall and CPU seconds of the whole flow from /usr/bin/time -v."""
    user = re.search(rf"User time \(seconds\): ({NUMBER})", text)
    system = re.search(rf"System time \(seconds\): ({NUMBER})", text)
    wall = re.search(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (?:(\d+):)?(\d+):([\d.]+)", text)
    if not (user and system and wall):
        raise FlowError("the flow's time report is missing or garbled")
    seconds = 3600 * int(wall[1] or 0) + 60 * int(wall[2]) + float(wall[3])
    return seconds, float(user[1]) + float(system[1])


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def collect(work):
    paths = folders(work)
    figures = parse_final(read(paths["reports"] / "kosrin_final.rpt", "the final slack report"))
    figures["derate_pct"] = parse_derate(read(paths["reports"] / "kosrin_final.sdc", "the final session's constraints"))
    figures["synth_cells"] = parse_synth_stat(read(paths["reports"] / "synth_stat.txt", "the synthesis statistics"))
    figures["route_violations"] = parse_route(read(paths["logs"] / "5_2_route.json", "the routing metrics"))

    stages = {}
    for log in sorted(paths["logs"].glob("*.log")):
        if not log.name.endswith(".tmp.log"):
            stages[log.stem] = parse_stage_log(log.read_text(errors="replace"))
    for needed in ("1_2_yosys", "4_1_cts", "5_2_route", "6_report"):
        if needed not in stages:
            raise FlowError(f"the flow left no log of {needed}")
    return figures, stages


# run

def run(work):
    work = Path(work).resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    timer = Path("/usr/bin/time")
    if not timer.is_file():
        raise FlowError("/usr/bin/time is not installed")

    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")     # abc hangs under a long TMPDIR
    command = [str(timer), "-v", "-o", str(work / "time.txt"), "make", "-C", flow_home,
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={flow_threads(len(os.sched_getaffinity(0)))}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=work)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))

    figures, stages = collect(work)
    figures["flow_wall_s"], figures["flow_cpu_s"] = parse_time(read(work / "time.txt", "the flow's time report"))
    return figures, stages


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if folder is None:
        raise FlowError("no run folder: set SIGNOFF_DIR or give one")
    figures, stages = run(folder)

    print(f"{'stage':26} {'wall s':>8} {'CPU s':>8}")
    for stage, (wall, cpu) in stages.items():
        print(f"{stage:26} {wall:8.1f} {cpu:8.1f}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(2)
