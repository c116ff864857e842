#!/usr/bin/env python3
"""Routed gw_cal figures"""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class FigureError(Exception):
    pass


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def section(text, name, what):
    match = re.search(rf"^{name} begin\n(.*?)^{name} end$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise FigureError(f"{what}: no {name} section")
    return match.group(1).strip()


def route_violations(json_path, log_path):
    """Detailed-route DRC count, from the metrics and the log, which must agree."""
    try:
        metrics = json.loads(Path(json_path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"route metrics {json_path}: {error}")
    if "detailedroute__route__drc_errors" not in metrics:
        raise FigureError(f"route metrics {json_path}: no detailedroute__route__drc_errors")
    from_metrics = metrics["detailedroute__route__drc_errors"]
    if not isinstance(from_metrics, int) or from_metrics < 0:
        raise FigureError(f"route metrics {json_path}: bad count {from_metrics!r}")

    try:
        log = Path(log_path).read_text()
    except OSError as error:
        raise FigureError(f"route log {log_path}: {error}")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FigureError(f"route log {log_path}: no violation count")
    if int(counts[-1]) != from_metrics:
        raise FigureError(f"route log says {counts[-1]} violations, metrics say {from_metrics}")
    return from_metrics


def corner_slacks(path):
    """(corner, setup slack, hold slack, notes) from one corner's timing log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"timing log {path}: {error}")
    corner = one(r"^gw_cal sta corner (\S+) ", text, f"{path}: corner")

    # every loaded net must carry parasitics
    idle = int(one(r"^Found (\d+) drivers with no load\.$", text, f"{path}: idle drivers"))
    unannotated = int(one(r"^Found (\d+) unannotated drivers\.$", text, f"{path}: unannotated drivers"))
    partial = int(one(r"^Found (\d+) partially unannotated drivers\.$", text, f"{path}: partly annotated drivers"))
    if unannotated > idle or partial:
        raise FigureError(f"{path}: {unannotated} unannotated drivers ({idle} drive nothing), {partial} partly annotated")

    # the constraints must time every path
    setup_check = section(text, "check_setup", path)
    if setup_check:
        raise FigureError(f"{path}: check_setup reports {setup_check.splitlines()[0]}")

    slacks = []
    for side in ("max", "min"):
        value = float(one(rf"^worst slack {side} {NUMBER}$", text, f"{path}: worst {side} slack"))
        if not math.isfinite(value):
            raise FigureError(f"{path}: worst {side} slack is {value}")
        slacks.append(value)

    cells = int(one(r"^Found (\d+) logic cells\.$", text, f"{path}: cell count"))
    area = float(one(rf"^Design area {NUMBER} um\^2 ", text, f"{path}: design area"))
    notes = [f"{corner}: {cells} logic cells, {area:g} um2"]
    electrical = section(text, "electrical", path)
    if electrical:
        notes.append(f"{corner}: electrical violation {electrical.splitlines()[0]}")
    return corner, slacks[0], slacks[1], notes


def figures(json_path, log_path, timing_logs):
    """The three figures, worst over the corners given."""
    if len(timing_logs) < 2:
        raise FigureError("need the slow and the fast corner")
    violations = route_violations(json_path, log_path)
    corners = [corner_slacks(path) for path in timing_logs]
    names = [corner[0] for corner in corners]
    if len(set(names)) != len(names):
        raise FigureError(f"corner repeated: {names}")
    setup = min(corner[1] for corner in corners)
    hold = min(corner[2] for corner in corners)
    notes = [note for corner in corners for note in corner[3]]
    return violations, setup, hold, corners, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-json", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--sta", action="append", required=True, help="one corner's timing log")
    args = parser.parse_args(argv)
    try:
        violations, setup, hold, corners, notes = figures(args.route_json, args.route_log, args.sta)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    # report each corner, then the figures last
    for name, corner_setup, corner_hold, _ in corners:
        print(f"corner {name}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    for note in notes:
        print(f"corner {note}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
