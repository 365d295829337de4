"""Flow bench: runs hs_ctrl through the stock OpenROAD flow and reads its final slack and routing reports."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "hs_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
NUM_CORES = 4
UNTIMED_NS = 1e6
TOOLS = ("make", "yosys", "openroad")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def parse_corner_report(text):
    """Setup and hold slack of each corner, from the report that the final stage writes."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FlowError(f"corner report line {number} unreadable: {line!r}")
        key, value = fields
        if key == "corner":
            corner = value
            if corner in slacks:
                raise FlowError(f"corner {corner} reported twice")
            slacks[corner] = {}
        elif key in ("setup_slack", "hold_slack"):
            if corner is None:
                raise FlowError(f"corner report line {number} comes before any corner")
            if not re.fullmatch(NUMBER, value):
                raise FlowError(f"corner report line {number} has no number: {line!r}")
            slacks[corner][key] = float(value)
            # the timer's slack with no path to time is about 1e30 s
            if abs(slacks[corner][key]) > UNTIMED_NS:
                raise FlowError(f"no path timed for {key} at the {corner} corner")
        else:
            raise FlowError(f"corner report line {number} unreadable: {line!r}")
    for name in CORNERS:
        for key in ("setup_slack", "hold_slack"):
            if key not in slacks.get(name, {}):
                raise FlowError(f"corner report lacks {key} at the {name} corner")
    return slacks


def worst_slack(slacks, key):
    """The smaller slack over the slow and fast corners, with the corner it came from."""
    corner = min(CORNERS, key=lambda name: slacks[name][key])
    return slacks[corner][key], corner


def parse_route_report(text):
    """Count of violations in the detailed router's DRC report, three lines each; an empty report is a clean route."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError(f"route report has {len(lines)} lines, not three a violation")
    bbox = rf"bbox = \( *{NUMBER}, *{NUMBER} *\) - \( *{NUMBER}, *{NUMBER} *\) on Layer \S+"
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not kind.startswith("violation type:") or not sources.startswith("srcs:") or not re.fullmatch(bbox, box):
            raise FlowError(f"route report violation {start // 3 + 1} unreadable: {kind!r} {sources!r} {box!r}")
    return len(lines) // 3


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(flow_home, work):
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", str(target)]
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"flow exited {result.returncode}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    start = time.monotonic()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"missing tools: {' '.join(missing)}")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no flow tree at {flow_home}")
        if not os.environ.get("PDK_ROOT"):
            raise FlowError("PDK_ROOT is not set")

        # a stale result would let make skip a stage
        work.mkdir(parents=True, exist_ok=True)
        for stale in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / stale, ignore_errors=True)

        run_flow(flow_home, work)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        slacks = parse_corner_report(read(reports / "6_corners.rpt"))
        violations = parse_route_report(read(reports / "5_route_drc.rpt"))
    except FlowError as error:
        print(f"flow failed: {error}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slacks[corner]['setup_slack']:.4f} ns, "
              f"hold slack {slacks[corner]['hold_slack']:.4f} ns")
    setup, setup_corner = worst_slack(slacks, "setup_slack")
    hold, hold_corner = worst_slack(slacks, "hold_slack")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
