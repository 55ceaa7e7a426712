#!/usr/bin/env python3
"""Figures of the sequencer's run through the stock flow (scripts/seq_flow.sh).

route_violations is the detailed router's violation count after its last
iteration plus the nets that break the antenna rule after routing, both from
the router's metrics (5_2_route.json). setup_slack and hold_slack are the
worst over the flow's corners of the slack lines that flow/report_timing.tcl
prints, in ns. A missing or unreadable figure is an error, never a zero.
"""
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA reports a slack of about 1e30 where no path ends, so a slack this
# large means that nothing was timed
NO_PATH_NS = 1e6

SLACK_LINE = re.compile(r"^corner (\S+) (\S+)_slack (\S+)$")


class FlowReportError(ValueError):
    pass


def read_route_violations(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise FlowReportError(f"{path}: router metrics not read: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: router metrics are not a table")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        # json reads true as a number in Python, which is no count
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowReportError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def read_slacks(path, corners=CORNERS):
    """Slack in ns for each (corner, check), each one required exactly once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowReportError(f"{path}: timing report not read: {error}") from error
    slacks = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("corner "):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"{path}:{number}: unreadable slack line {line!r}")
        corner, check, text = match.groups()
        if corner not in corners or check not in CHECKS:
            raise FlowReportError(f"{path}:{number}: unexpected corner or check in {line!r}")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: slack {text!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowReportError(f"{path}:{number}: slack {text} means that no path was timed")
        if (corner, check) in slacks:
            raise FlowReportError(f"{path}:{number}: second {check} slack at {corner}")
        slacks[(corner, check)] = value
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check):
    """Lowest slack of one check over the corners, with the corner it is at."""
    found = [(value, corner) for (corner, name), value in slacks.items() if name == check]
    if not found:
        raise FlowReportError(f"no {check} slack")
    value, corner = min(found)
    return value, corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("route_metrics", help="the router's metrics, 5_2_route.json")
    parser.add_argument("timing_report", help="output of flow/report_timing.tcl")
    args = parser.parse_args(argv)
    try:
        violations = read_route_violations(args.route_metrics)
        slacks = read_slacks(args.timing_report)
        setup, setup_corner = worst_slack(slacks, "setup")
        hold, hold_corner = worst_slack(slacks, "hold")
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"route_violations = {violations}")
    print(f"setup_slack = {setup:.4f}")
    print(f"hold_slack = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
