#!/usr/bin/env python3
"""usage: python3 flow/run.py [WORK_FOLDER], by default $SIGNOFF_DIR"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
TIMING = FLOW_DIR / "timing.tcl"
CORNERS = ("slow", "fast")
ORFS_FOLDERS = ("logs", "objects", "reports", "results")

CORNER_FIGURES = (
    "setup_slack_ns",
    "hold_slack_ns",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "antenna_violations",
    "cells",
    "core_area_um2",
    "die_area_um2",
)
COUNTS = (
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
    "antenna_violations",
    "cells",
)

DRC_TYPE = re.compile(r"violation type: \S.*")
DRC_SOURCES = re.compile(r"\tsrcs:.*")
DRC_BOX = re.compile(
    r"\tbbox = \( ?-?[\d.]+, ?-?[\d.]+ ?\) - \( ?-?[\d.]+, ?-?[\d.]+ ?\) on Layer \S+")


class FlowError(Exception):
    pass


# report parsing

def read_figures(text, names=CORNER_FIGURES):
    """Figures that timing.tcl printed as 'name = value', each exactly once."""
    if len(re.findall(r"^timed = 1$", text, re.MULTILINE)) != 1:
        raise FlowError("the timing session did not finish")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} is {found[0]}")
        if name in COUNTS and (value < 0 or value != int(value)):
            raise FlowError(f"{name} is not a count: {found[0]}")
        # OpenSTA reports an unconstrained design as an infinite slack
        if name.endswith("slack_ns") and abs(value) >= 1e6:
            raise FlowError(f"{name} = {found[0]}, no constrained path")
        figures[name] = int(value) if name in COUNTS else value
    return figures


def count_drc(text):
    """Violations in a detailed-routing DRC report; an empty report is a clean route."""
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if DRC_TYPE.fullmatch(line):
            if not boxed:
                raise FlowError(f"DRC report line {number}: violation without a box")
            count += 1
            boxed = False
        elif DRC_SOURCES.fullmatch(line) and count:
            continue
        elif DRC_BOX.fullmatch(line) and count:
            boxed = True
        elif line.strip():
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
    if not boxed:
        raise FlowError("DRC report ends inside a violation")
    return count


def route_drc_metric(text):
    """The router's own count after its last iteration, from its metrics log."""
    try:
        metrics = json.loads(text)
        value = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("no DRC count in the route metrics") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route DRC count is {value!r}")
    return value


def floor_ns(value):
    """Slack rounded down to 0.1 ps, so that a small negative slack never prints as zero."""
    return f"{math.floor(round(value * 1e4, 6)) / 1e4:.4f}"


def summary(corners, drc, seconds):
    """Figures of the bench, from the corners' timing figures and the route's DRC count."""
    slacks = {f"{check}_slack_{corner}_ns": corners[corner][f"{check}_slack_ns"]
              for corner in CORNERS for check in ("setup", "hold")}
    electrical = {name: sum(corners[corner][name] for corner in CORNERS)
                  for name in ("max_slew_violations", "max_capacitance_violations",
                               "max_fanout_violations")}
    antennas = max(corners[corner]["antenna_violations"] for corner in CORNERS)
    slow = corners["slow"]
    figures = [(name, floor_ns(value)) for name, value in slacks.items()]
    figures += [("drc_violations", drc), ("antenna_violations", antennas)]
    figures += list(electrical.items())
    figures += [
        ("cells", slow["cells"]),
        ("core_area_um2", f"{slow['core_area_um2']:.1f}"),
        ("die_area_um2", f"{slow['die_area_um2']:.1f}"),
        ("flow_minutes", f"{seconds / 60:.2f}"),
        ("worst_slack_ns", floor_ns(min(slacks.values()))),
        ("violations", drc + antennas + sum(electrical.values())),
    ]
    return figures


# flow

def flow_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    # yosys's abc hangs with a long TMPDIR or with TERM unset or dumb
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    return environment


def orfs(work, environment, *targets, log=None):
    command = ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    if log is None:
        return subprocess.run(command, cwd=work, env=environment, capture_output=True,
                              text=True, check=True).stdout
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow failed, see {log}:\n{tail}")


def flow_variables(work, environment, names):
    text = orfs(work, environment, *(f"print-{name}" for name in names))
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"the flow does not set {name}")
        values[name] = found[0].strip()
    return values


def time_corner(work, environment, liberty, results, corner):
    log = work / f"timing_{corner}.log"
    session = dict(environment, FLOW_LIBERTY=liberty, FLOW_RESULTS_DIR=results,
                   FLOW_SDC=str(SDC))
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-threads", "2", "-exit", str(TIMING)],
                                cwd=work, env=session, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode:
        raise FlowError(f"timing at the {corner} corner failed ({result.returncode}), see {log}")
    return read_figures(text)


def run(work):
    work.mkdir(parents=True, exist_ok=True)
    for folder in ORFS_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    environment = flow_environment()
    if "FLOW_HOME" not in environment:
        raise FlowError("FLOW_HOME is not set")

    start = time.monotonic()
    orfs(work, environment, "finish", log=work / "flow.log")
    seconds = time.monotonic() - start

    variables = flow_variables(work, environment, (
        "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"))
    libraries = {corner: variables[f"{corner.upper()}_LIB_FILES"].split() for corner in CORNERS}
    for corner, files in libraries.items():
        if len(files) != 1:
            raise FlowError(f"{corner} corner has {len(files)} Liberty files, timing.tcl reads one")

    corners = {corner: time_corner(work, environment, libraries[corner][0],
                                   variables["RESULTS_DIR"], corner)
               for corner in CORNERS}

    drc_report = Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"
    route_metrics = Path(variables["LOG_DIR"]) / "5_2_route.json"
    for path in (drc_report, route_metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    drc = count_drc(drc_report.read_text())
    if drc != route_drc_metric(route_metrics.read_text()):
        raise FlowError(f"{drc_report} and {route_metrics} disagree on the DRC count")

    for name, value in summary(corners, drc, seconds):
        print(f"{name} = {value}")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("usage: run.py WORK_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        run(Path(folder).resolve())
    except (FlowError, subprocess.CalledProcessError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
