# OpenROAD flow of the sequencer

import argparse
import collections
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from dsmeas import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "flow" / "corner_slack.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SETUP_METRIC = "finish__timing__setup__ws"
HOLD_METRIC = "finish__timing__hold__ws"
DRC_METRIC = "detailedroute__route__drc_errors"
# OpenSTA gives a slack of about 1e30 to an endpoint without a timed path.
UNTIMED_NS = 1e3
# The flow's report and the corner script read the same routed design, so they must agree.
AGREEMENT_NS = 0.005
LOG_TAIL = 30

STAGE = re.compile(r"/scripts/flow\.sh (\w+) |/logs/[^/\s]+/[^/\s]+/[^/\s]+/(\w+)\.log$")
CORNER_LINE = re.compile(r"corner_slack (\S+) (\S+) (\S+)$")


def read_report(path):
    """Return the metrics of one JSON report of the flow."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error
    try:
        report = json.loads(text)
    except ValueError as error:
        raise MeasurementError(f"{Path(path).name} is not JSON: {error}") from error
    if not isinstance(report, dict):
        raise MeasurementError(f"{Path(path).name} holds no metrics")
    return report


def metric(report, key, source):
    if key not in report:
        raise MeasurementError(f"{source} lacks {key}")
    return report[key]


def slack_ns(value, name):
    """Return a slack as a float, failing on text, a missing number or an untimed design."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{name} is {value!r}, not a number")
    slack = float(value)
    if not math.isfinite(slack):
        raise MeasurementError(f"{name} is {value!r}, not a finite number")
    if abs(slack) >= UNTIMED_NS:
        raise MeasurementError(f"{name} is {slack:g} ns, so no path was timed")
    return slack


def violation_count(value, name):
    """Return a count of violations, failing on anything but a whole number of zero or more."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{name} is {value!r}, not a count")
    if not math.isfinite(value) or value != int(value) or value < 0:
        raise MeasurementError(f"{name} is {value!r}, not a count")
    return int(value)


def parse_corner_slacks(text):
    """Return {corner: {check: slack}} from the lines that the corner script prints."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("corner_slack"):
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"cannot read the corner line {line!r}")
        corner, check, value = match.groups()
        name = f"{check} slack of the {corner} corner"
        if check not in CHECKS:
            raise MeasurementError(f"unknown check {check!r} in {line!r}")
        if check in slacks.get(corner, {}):
            raise MeasurementError(f"{name} is printed twice")
        try:
            slack = float(value)
        except ValueError as error:
            raise MeasurementError(f"{name} is {value!r}, not a number") from error
        slacks.setdefault(corner, {})[check] = slack_ns(slack, name)

    # Check that every corner has both checks
    for corner in CORNERS:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise MeasurementError(f"the corner script gave no {check} slack for the {corner} corner")
    extra = sorted(set(slacks) - set(CORNERS))
    if extra:
        raise MeasurementError(f"the corner script timed unknown corners {', '.join(extra)}")
    return slacks


def worst_slack(slacks, check):
    """Return the least slack of one check over the corners, and its corner."""
    corner = min(CORNERS, key=lambda name: slacks[name][check])
    return slacks[corner][check], corner


def flow_figures(log_dir, corner_text):
    """Return the worst setup and hold slack over both corners and the routed DRC count."""
    log_dir = Path(log_dir)
    final = read_report(log_dir / "6_report.json")
    route = read_report(log_dir / "5_2_route.json")
    slacks = parse_corner_slacks(corner_text)

    # Compare each worst slack with the flow's own
    figures = {}
    for check, key in (("setup", SETUP_METRIC), ("hold", HOLD_METRIC)):
        reported = slack_ns(metric(final, key, "6_report.json"), key)
        worst, corner = worst_slack(slacks, check)
        if abs(worst - reported) > AGREEMENT_NS:
            raise MeasurementError(f"worst {check} slack is {worst:.4f} ns at the {corner} corner, "
                                   f"but the flow reports {reported:.4f} ns")
        figures[check] = (worst, corner)

    figures["drc"] = violation_count(metric(route, DRC_METRIC, "5_2_route.json"), DRC_METRIC)
    figures["corners"] = slacks
    return figures


def flow_command(work, cores, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasurementError("FLOW_HOME is not set to a folder with the flow's Makefile")
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", *targets]


def flow_environment():
    """Return the environment of the flow without the flags of an outer make."""
    # Drop the outer make's flags so that a parallel make of the project does not reach the flow's own jobs.
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def flow_variables(work, names):
    """Return the values that the flow gives to some of its variables."""
    command = flow_command(work, 1, *(f"print-{name}" for name in names))
    try:
        result = subprocess.run(command + ["--no-print-directory", "-s"], capture_output=True, text=True,
                                env=flow_environment())
    except OSError as error:
        raise MeasurementError(f"make did not run: {error}") from error
    if result.returncode != 0:
        raise MeasurementError(f"the flow cannot print its variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasurementError(f"the flow prints no {', '.join(missing)}")
    return values


def run_flow(work, cores):
    """Run the flow to its end, printing each stage as it starts."""
    command = flow_command(work, cores, "finish")
    log_path = work / "flow.log"
    print("flow: " + " ".join(command), flush=True)
    start = time.monotonic()
    tail = collections.deque(maxlen=LOG_TAIL)
    stages = set()
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", env=flow_environment())
    except OSError as error:
        raise MeasurementError(f"make did not run: {error}") from error

    # Copy the output to the log and name each stage once
    with open(log_path, "w") as log, process:
        for line in process.stdout:
            log.write(line)
            tail.append(line.rstrip())
            match = STAGE.search(line.rstrip())
            stage = match and (match.group(1) or match.group(2))
            if stage and stage not in stages:
                stages.add(stage)
                print(f"flow: {time.monotonic() - start:4.0f} s  {stage}", flush=True)
    if process.returncode != 0:
        print("\n".join(tail), file=sys.stderr)
        raise MeasurementError(f"the flow stopped with status {process.returncode}, see {log_path}")
    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)


def time_corners(work, variables):
    """Return the output of the corner script on the routed design."""
    environment = flow_environment()
    environment.update(variables)
    command = ["openroad", "-exit", "-no_init", "-no_splash", str(CORNER_SCRIPT)]
    print("flow: timing the slow and fast corners", flush=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"the corner script did not run: {error}") from error
    output = result.stdout + result.stderr
    (work / "corner_slack.log").write_text(output)
    if result.returncode != 0:
        last = output.strip().splitlines()[-1:] or ["no output"]
        raise MeasurementError(f"the corner script stopped with status {result.returncode}: {last[0]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the OpenROAD flow on ds_control and print its figures.")
    parser.add_argument("--work", type=Path, help="work folder of the flow (default: $SIGNOFF_DIR/flow, "
                                                  "or a new folder under /tmp)")
    parser.add_argument("--cores", type=int, default=2, help="cores for the flow")
    args = parser.parse_args(argv)

    try:
        # Pick the work folder
        if args.work:
            work = args.work.resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
        else:
            work = Path(tempfile.mkdtemp(prefix="ds_control_flow_"))
        work.mkdir(parents=True, exist_ok=True)
        print(f"flow: work folder {work}", flush=True)

        variables = flow_variables(work, ["LOG_DIR", "RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        run_flow(work, args.cores)
        corner_text = time_corners(work, variables)
        figures = flow_figures(variables["LOG_DIR"], corner_text)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for corner, slacks in figures["corners"].items():
        print(f"flow: {corner} corner  setup slack {slacks['setup']:.4f} ns  hold slack {slacks['hold']:.4f} ns")
    for check in CHECKS:
        slack, corner = figures[check]
        print(f"flow: worst {check} slack at the {corner} corner")
        print(f"{check}_slack_ns = {slack:.4f}")
    print(f"drc_violations = {figures['drc']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
