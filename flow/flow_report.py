#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow_report.py    route violations and corner slacks of the flow
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path} holds no count of route violations")
    return value


def slacks(path):
    """{(check, corner): slack in ns} from the slack report, every pair exactly once."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CHECKS or words[1] not in CORNERS:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: {words[2]!r} is not a slack")
        if not math.isfinite(value) or abs(value) > 1e5:
            raise ReportError(f"{path}:{number}: slack {words[2]} has no timed path behind it")
        key = (words[0], words[1])
        if key in found:
            raise ReportError(f"{path}:{number}: a second {words[0]} slack for {words[1]}")
        found[key] = value
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in found]
    if missing:
        raise ReportError(f"{path} has no slack for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description="figures of the ctrl flow")
    parser.add_argument("route_metrics", help="the flow's 5_2_route.json")
    parser.add_argument("slack_report", help="report.tcl's slack report")
    args = parser.parse_args()
    try:
        violations = route_violations(args.route_metrics)
        found = slacks(args.slack_report)
    except ReportError as error:
        print(f"flow_report.py: error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    for check in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_ns = {found[(check, corner)]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
