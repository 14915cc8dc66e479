#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
SLACK_LIMIT_NS = 1.0e6  # anything larger means no constrained path


class FlowError(Exception):
    pass


# REPORT READING
def read_report(text):
    """Setup and hold slack per corner and the antenna count from flow/report.tcl's output."""
    errors = [line for line in text.splitlines() if line.startswith("[ERROR")]
    if errors:
        raise FlowError("OpenROAD reported: " + errors[0])

    slack = {}
    antenna = None
    for line in text.splitlines():
        match = re.fullmatch(r"corner (\w+) setup (\S+) hold (\S+)", line.strip())
        if match:
            corner, setup, hold = match.groups()
            slack[corner] = (number(setup, corner + " setup"), number(hold, corner + " hold"))
            continue
        match = re.fullmatch(r"antenna_nets (\S+)", line.strip())
        if match:
            antenna = count(match.group(1), "antenna nets")

    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowError("no slack for corner " + ", ".join(missing))
    if antenna is None:
        raise FlowError("no antenna count")
    return slack, antenna


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
        raise FlowError(f"{what}: {text} ns, no constrained path")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def worst(slack):
    """Least setup and least hold slack over the corners."""
    return min(setup for setup, _ in slack.values()), min(hold for _, hold in slack.values())


def route_drc(metrics):
    """Violations left by the detailed router, from its metrics."""
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"the router's metrics hold no {key}")
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{key} is {value!r}")
    return value


# FLOW
def make(work, *targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} failed, see {log}")
    return Path(log).read_text()


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # The flow's make is incremental, so every run starts from an empty folder.
    work = Path(os.environ.get("SIGNOFF_DIR", "build/trim_flow")).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    make(work, "finish", log=work / "flow.log")
    report = make(work, "run", f"RUN_SCRIPT={FLOW_DIR / 'report.tcl'}", "RUN_LOG_NAME_STEM=signoff_report",
                  log=work / "report.log")

    metrics_file = work / "logs/sky130hd/trim_sar/base/5_2_route.json"
    try:
        metrics = json.loads(metrics_file.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {metrics_file}: {error}") from None

    slack, antenna = read_report(report)
    drc = route_drc(metrics)
    setup, hold = worst(slack)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner][0]:.3f}")
        print(f"hold_slack_{corner}_ns = {slack[corner][1]:.3f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
