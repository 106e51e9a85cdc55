#!/usr/bin/env python3
"""flow bench: sar_ctrl through the kit's stock OpenROAD flow (ORFS), with its timing and routing figures.

Run by signoff as a command bench from the project's root, or by make flow. Runs the flow from
scratch with flow/sar_ctrl/config.mk into build/flow (WORK_HOME), on 2 threads, and reads the
flow's own reports: the worst setup and hold slack at the slow and fast Liberty corners after
the final stage (6_corner_slacks.rpt, written by flow/sar_ctrl/corner_slacks.tcl) and the
detailed router's violation count (its metric in 5_2_route.json). It prints the worst over both
corners. A failed make, a warning of the timer in the flow's logs (a constraint that names
nothing is only a warning), a missing report or a line that does not read exits non-zero before
any figure is printed. The make log, and copies of the reports read, go to $SIGNOFF_DIR when it is
set, and stay in build/flow otherwise.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sar_ctrl" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"
VARIANT = "base"
THREADS = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(\S+) (setup|hold) (\S+) (\S+)$")
# The timer only warns about a constraint that names no port or pin, and times on without it.
TIMER_WARNING = re.compile(r"^\[WARNING STA-\d+\].*$", re.M)


class FlowError(Exception):
    """The flow did not run, or a report it should have written does not read."""


def folders(work):
    """The flow's own folders for this design and variant under WORK_HOME."""
    return {part: work / part / PLATFORM / DESIGN / VARIANT for part in ("logs", "objects", "reports", "results")}


def run_flow(work, log_path):
    """The whole flow from synthesis to the final report, from scratch so that no figure is stale."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an ORFS flow folder with its Makefile")
    for folder in folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]
    with open(log_path, "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow's make stopped with status {done.returncode}; see {log_path}")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} = {text} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} = {text} is not finite")
    return value


def corner_slacks(text):
    """{(corner, check): slack in ns} from 6_corner_slacks.rpt, one line for each corner and check."""
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"6_corner_slacks.rpt has a line that does not read: {line!r}")
        corner, check, slack, _endpoint = match.groups()
        if (corner, check) in found:
            raise FlowError(f"6_corner_slacks.rpt gives {check} at {corner} twice")
        found[corner, check] = number(slack, f"{check} slack at {corner}")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError("6_corner_slacks.rpt has no " + ", ".join(missing))
    return found


def route_violations(metrics):
    """The detailed router's violation count after its last iteration."""
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"5_2_route.json gives detailedroute__route__drc_errors = {value!r}, not a count")
    return value


def timer_warnings(logs):
    """The timer's warnings in the flow's logs, each with its log's name."""
    found = []
    for log in sorted(logs.glob("*.log")):
        found += [f"{log.name}: {line}" for line in TIMER_WARNING.findall(log.read_text(errors="replace"))]
    return found


def read_reports(work):
    places = folders(work)
    warnings = timer_warnings(places["logs"])
    if warnings:
        raise FlowError("the timer warned in the flow, so a constraint may be lost:\n  " + "\n  ".join(warnings[:20]))
    slack_path = places["reports"] / "6_corner_slacks.rpt"
    route_path = places["logs"] / "5_2_route.json"
    for path in (slack_path, route_path):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    slacks = corner_slacks(slack_path.read_text())
    try:
        metrics = json.loads(route_path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{route_path} does not read as JSON: {error}") from None
    figures = {
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "route_violations": route_violations(metrics),
    }
    return figures, [slack_path, route_path, places["reports"] / "6_finish.rpt", places["reports"] / "5_route_drc.rpt"]


def main():
    bench_dir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK
    bench_dir.mkdir(parents=True, exist_ok=True)
    log_path = bench_dir / "flow.log"
    try:
        run_flow(WORK, log_path)
        figures, reports = read_reports(WORK)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    if bench_dir != WORK:
        for path in reports:
            if path.is_file():
                shutil.copy2(path, bench_dir / path.name)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
