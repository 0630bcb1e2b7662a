#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

RESULTS = Path("build/flow/results/sky130hd/sequencer/base")
ROUTE_LOG = Path("build/flow/logs/sky130hd/sequencer/base/5_2_route.log")
TIMING_SCRIPT = Path("flow/timing.tcl")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v40.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v65.lib",
}
LARGEST_SLACK_S = 1e-6  # OpenSTA reports about 1e30 when no path is constrained

TIMING_LINE = re.compile(r"flow: (\w+) = (\S+)")
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class FigureError(Exception):
    pass


# PARSING

def parse_slack(token, where):
    if not NUMBER.fullmatch(token):
        raise FigureError(f"{where}: cannot read {token!r} as a slack")
    value = float(token)
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_S:
        raise FigureError(f"{where}: slack {token} s means that no path was timed")
    return value * 1e9


def parse_timing(text, corner):
    values = {}
    for line in text.splitlines():
        if not line.startswith("flow:"):
            if "ERROR" in line or line.startswith("Error"):
                raise FigureError(f"{corner}: OpenROAD reports {line.strip()!r}")
            continue
        match = TIMING_LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{corner}: cannot read {line.strip()!r}")
        name, token = match.groups()
        if name in values:
            raise FigureError(f"{corner}: {name} is reported twice")
        values[name] = token

    expected = {"corner", "check_setup", "setup_slack_s", "hold_slack_s", "cells"}
    if set(values) != expected:
        missing = sorted(expected - set(values))
        extra = sorted(set(values) - expected)
        raise FigureError(f"{corner}: missing {missing}, unexpected {extra}")
    if values["corner"] != corner:
        raise FigureError(f"{corner}: the report is for corner {values['corner']}")
    if values["check_setup"] != "clean":
        raise FigureError(f"{corner}: check_setup reports {values['check_setup']}")
    if not values["cells"].isdigit() or int(values["cells"]) == 0:
        raise FigureError(f"{corner}: cannot read {values['cells']!r} as a cell count")

    return {
        "setup_ns": parse_slack(values["setup_slack_s"], f"{corner} setup"),
        "hold_ns": parse_slack(values["hold_slack_s"], f"{corner} hold"),
        "cells": int(values["cells"]),
    }


def parse_route_violations(text):
    counts = []
    for line in text.splitlines():
        if "Number of violations" not in line:
            continue
        match = VIOLATIONS.search(line.strip())
        if not match or not match.group(1).isdigit():
            raise FigureError(f"route log: cannot read {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FigureError("route log: no violation count")
    return counts[-1]


def worst(slacks):
    if not slacks:
        raise FigureError("no corner was timed")
    return min(slacks.values())


# RUNS

def build_flow():
    log = Path(os.environ.get("SIGNOFF_DIR", "build")) / "make_flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        status = subprocess.run(["make", "flow"], stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FigureError(f"make flow failed with status {status}, see {log}")


def time_corner(corner, liberty):
    environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_CORNER=corner, FLOW_LIBERTY=str(liberty))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(TIMING_SCRIPT)], env=environment,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise FigureError(f"{corner}: openroad failed with status {run.returncode}\n{run.stdout}{run.stderr}")
    return parse_timing(run.stdout, corner)


def measure():
    if "PDK_ROOT" not in os.environ:
        raise FigureError("PDK_ROOT is not set")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    build_flow()
    try:
        violations = parse_route_violations(ROUTE_LOG.read_text())
    except OSError as error:
        raise FigureError(f"cannot read {ROUTE_LOG}: {error.strerror}") from None

    reports = {corner: time_corner(corner, library / name) for corner, name in CORNERS.items()}

    figures = {}
    for corner, report in reports.items():
        figures[f"setup_slack_{corner}_ns"] = f"{report['setup_ns']:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{report['hold_ns']:.4f}"
    figures["setup_slack_ns"] = f"{worst({corner: report['setup_ns'] for corner, report in reports.items()}):.4f}"
    figures["hold_slack_ns"] = f"{worst({corner: report['hold_ns'] for corner, report in reports.items()}):.4f}"
    figures["route_violations"] = violations
    figures["cells"] = reports["slow"]["cells"]
    return figures


if __name__ == "__main__":
    try:
        for name, value in measure().items():
            print(f"{name} = {value}")
    except FigureError as error:
        sys.exit(f"flow_figures: {error}")
