#!/usr/bin/env python3
# ==============================================================================
# flow_report.py  route violations and corner slacks of the controller
# ==============================================================================
"""Reads the detailed-route log of the OpenROAD flow and the reports that
flow/corner_timing.tcl writes, one for each corner.

Usage: flow_report.py ROUTE_LOG TIMING_REPORT TIMING_REPORT [...]
"""

import math
import os
import re
import sys

MIN_CORNERS = 2

ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
LIBERTY = re.compile(r"^liberty (\S+)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Route log
# ------------------------------------------------------------------------------

def route_violations(log):
    """Violations left by the last detailed-route pass that ran to completion."""
    finished = list(ROUTE_DONE.finditer(log))
    if not finished:
        raise ReportError("route log has no completed detailed route")
    counts = [match for match in ROUTE_COUNT.finditer(log) if match.start() < finished[-1].start()]
    if not counts:
        raise ReportError("route log gives no violation count")
    text = counts[-1].group(1)
    if not text.isdigit():
        raise ReportError(f"route log violation count is not a number: {text!r}")
    return int(text)


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

def corner_name(liberty):
    """sky130_fd_sc_hd__ss_100C_1v60.lib gives ss_100C_1v60."""
    stem = os.path.basename(liberty)
    stem = stem[:-4] if stem.endswith(".lib") else stem
    return stem.split("__")[-1]


def corner_slacks(report):
    """Corner, worst setup and worst hold slack (ns) of one timing report."""
    libraries = LIBERTY.findall(report)
    if len(libraries) != 1:
        raise ReportError(f"timing report names {len(libraries)} Liberty files, not one")
    slacks = {}
    for kind, text in WORST.findall(report):
        if kind in slacks:
            raise ReportError(f"timing report gives worst {kind} slack twice")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"worst {kind} slack is not a number: {text!r}")
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack is {text}: no constrained path")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"timing report gives no worst {kind} slack")
    return corner_name(libraries[0]), slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the reports, with each corner's pair."""
    corners = {}
    for report in reports:
        name, setup, hold = corner_slacks(report)
        if name in corners:
            raise ReportError(f"corner {name} is reported twice")
        corners[name] = (setup, hold)
    if len(corners) < MIN_CORNERS:
        raise ReportError(f"{len(corners)} corner timed, {MIN_CORNERS} needed")
    setup = min(pair[0] for pair in corners.values())
    hold = min(pair[1] for pair in corners.values())
    return setup, hold, corners


def figures(route_log, reports):
    setup, hold, corners = worst_slacks(reports)
    result = {
        "route_violations": route_violations(route_log),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    return result, corners


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def main(arguments):
    try:
        if len(arguments) < 1 + MIN_CORNERS:
            raise ReportError("usage: flow_report.py ROUTE_LOG TIMING_REPORT TIMING_REPORT [...]")
        result, corners = figures(read(arguments[0]), [read(path) for path in arguments[1:]])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, (setup, hold) in corners.items():
        print(f"flow_report: {name} setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
