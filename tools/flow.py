#!/usr/bin/env python3
"""Run the stock OpenROAD flow on the mode logic and print its routing and slack figures."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
SETTINGS = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE", "RESULTS_DIR", "LOG_DIR")


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:]))
    sys.exit(f"flow: {message}")


def flow_environment(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            fail(f"{name} is not set to a folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

    # yosys-abc hangs with a dumb terminal and a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp", TERM="xterm", WORK_HOME=str(work))
    environment["NUM_CORES"] = str(min(2, os.cpu_count() or 1))
    return environment


def make(environment, work, *targets, log=None):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={environment['NUM_CORES']}", *targets]
    if log is None:
        return subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
    with open(log, "w") as stream:
        return subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)


def settings(environment, work):
    run = make(environment, work, *(f"print-{name}" for name in SETTINGS))
    if run.returncode != 0:
        fail(f"the flow's settings could not be read\n{run.stdout}{run.stderr}")
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in SETTINGS:
            values[name] = value.strip()
    missing = [name for name in SETTINGS if not values.get(name)]
    if missing:
        fail(f"the flow does not set {' '.join(missing)}")
    return values


def route_violations(log_dir):
    report = Path(log_dir) / "5_2_route.json"
    if not report.exists():
        fail(f"{report} is missing")
    metrics = json.loads(report.read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        fail(f"{report} has no {' '.join(missing)}")
    return sum(int(metrics[key]) for key in keys)


def slacks(environment, values, work):
    log = work / "slack.log"
    with open(log, "w") as stream:
        run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(SLACK_SCRIPT)], cwd=work,
                             env=dict(environment, **values), stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        fail("the slack report failed", log)

    timed = {}
    outputs = None
    for line in log.read_text().splitlines():
        words = line.split()
        if words[:1] == ["timing"]:
            try:
                corner, delay, count = words[1], words[2], int(words[3])
                values_ns = [float(word) for word in words[4:]]
            except (IndexError, ValueError):
                fail(f"unreadable line in {log}: {line}")
            if len(values_ns) != count:
                fail(f"unreadable line in {log}: {line}")
            timed[corner, delay] = values_ns
        elif words[:1] == ["outputs"]:
            outputs = int(words[1])
        elif line.startswith(("Error", "[ERROR")):
            fail(f"{log}: {line}")

    # every output of every corner must end a timed path with a finite slack
    corners = values["CORNERS"].split()
    if not outputs:
        fail("the design has no outputs")
    for corner in corners:
        for delay in ("max", "min"):
            found = timed.get((corner, delay))
            if not found:
                fail(f"no {delay} path is timed at the {corner} corner")
            if len(found) != outputs:
                fail(f"{len(found)} of {outputs} outputs are timed for {delay} at the {corner} corner")
            if not all(math.isfinite(value) and abs(value) < 1e6 for value in found):
                fail(f"a {delay} slack at the {corner} corner is not finite")
    setup = min(min(timed[corner, "max"]) for corner in corners)
    hold = min(min(timed[corner, "min"]) for corner in corners)
    return setup, hold, sum(len(found) for found in timed.values())


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
        shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    environment = flow_environment(work)
    values = settings(environment, work)
    log = work / "flow.log"
    if make(environment, work, log=log).returncode != 0:
        fail(f"the flow failed, see {log}", log)

    violations = route_violations(values["LOG_DIR"])
    setup, hold, paths = slacks(environment, values, work)
    print(f"timed_paths = {paths}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
