#!/usr/bin/env python3
"""python3 flow/reports.py ROUTE_LOG CORNER_REPORT"""
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
ROUTED = "[INFO DRT-0198] Complete detail routing."
SECTION = re.compile(r"^== corner (\w+) (\w+)$")
PATH_CORNER = re.compile(r"^Corner: (\w+)$")
SLACK = re.compile(r"^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


# the count of the last iteration of the last routing run, which must have completed
def route_violations(lines):
    completed, pending = None, None
    for line in lines:
        line = line.strip()
        match = VIOLATIONS.match(line)
        if match:
            pending = int(match.group(1))
        elif line == ROUTED:
            if pending is None:
                raise ValueError("detailed routing completed without a violation count")
            completed, pending = pending, None
    if pending is not None or completed is None:
        raise ValueError("detailed routing did not complete")
    return completed


# worst slack of each corner and check; every path must name its section's corner
def slacks(lines):
    worst, section, ended = {}, None, False
    for line in lines:
        line = line.strip()
        if ended and line:
            raise ValueError("text after the end marker: %s" % line)
        if line == "== end":
            ended = True
            continue
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section[0] not in CORNERS or section[1] not in CHECKS or section in worst:
                raise ValueError("unexpected section: %s" % line)
            worst[section] = None
            continue
        match = PATH_CORNER.match(line)
        if match and (section is None or match.group(1) != section[0]):
            raise ValueError("path of corner %s in section %s" % (match.group(1), section))
        match = SLACK.match(line)
        if match:
            if section is None:
                raise ValueError("slack outside a section")
            value = float(match.group(1))
            worst[section] = value if worst[section] is None else min(worst[section], value)
        elif line.startswith("No paths found"):
            raise ValueError("no path in section %s %s" % section)
    if not ended:
        raise ValueError("report ends before its end marker")
    for corner in CORNERS:
        for check in CHECKS:
            if worst.get((corner, check)) is None:
                raise ValueError("no %s slack at corner %s" % (check, corner))
    return worst


def main(route_log, corner_report):
    try:
        with open(route_log) as handle:
            violations = route_violations(handle)
        with open(corner_report) as handle:
            worst = slacks(handle)
    except (OSError, ValueError) as problem:
        print("error: %s" % problem)
        return 1
    print("route_violations = %d" % violations)
    for corner in CORNERS:
        for check in CHECKS:
            print("%s_slack_%s_ns = %.3f" % (check, corner, worst[(corner, check)]))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__.strip())
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
