# ============================================================================
# cislane/flow_report.py      Violations and worst slack of the routed controller
# ============================================================================

import math
import re
import sys
from pathlib import Path

from cislane.spectrum import MeasurementError

CORNERS = ("slow", "fast")

# A slack beyond this is the timer's value for a path it never found
LARGEST_SLACK_NS = 100.0


# ============================================================================
# Routing
# ============================================================================

def drc_count(report, route_log):
    """Violations in the detailed router's report, which must agree with its last count.

    Each violation is three lines: its type, its sources and its box.
    """
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    patterns = (r"violation type: .+", r"srcs:.*", r"bbox = \(.+\) - \(.+\) on Layer .+")
    for index, line in enumerate(lines):
        if not re.fullmatch(patterns[index % 3], line):
            raise MeasurementError(f"garbled line in the DRC report: {line!r}")
    if len(lines) % 3:
        raise MeasurementError("the DRC report ends inside a violation")
    listed = len(lines) // 3
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", route_log)
    if not counts:
        raise MeasurementError("the route log has no violation count")
    if int(counts[-1]) != listed:
        raise MeasurementError(f"the route log counts {counts[-1]} violations, the report lists {listed}")
    return listed


def antenna_count(route_log):
    """Nets with antenna violations in the last check of the route log."""
    counts = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", route_log)
    if not counts:
        raise MeasurementError("the route log has no antenna check")
    return int(counts[-1])


# ============================================================================
# Timing
# ============================================================================

def read_slack(text):
    """Corner name and its worst setup and hold slack in ns from one timing report."""
    fields = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 2 or parts[0] in fields:
            raise MeasurementError(f"garbled line in the timing report: {line!r}")
        fields[parts[0]] = parts[1]
    missing = {"corner", "setup_slack_ns", "hold_slack_ns"} - set(fields)
    if missing:
        raise MeasurementError(f"the timing report lacks {', '.join(sorted(missing))}")
    slack = {}
    for check in ("setup", "hold"):
        try:
            value = float(fields[f"{check}_slack_ns"])
        except ValueError:
            raise MeasurementError(f"garbled {check} slack {fields[f'{check}_slack_ns']!r}")
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise MeasurementError(f"{check} slack {value} ns means no constrained path")
        slack[check] = value
    return fields["corner"], slack


def worst_slack(texts):
    """Worst setup or hold slack over the reports, which must cover every corner once."""
    corners = {}
    for text in texts:
        corner, slack = read_slack(text)
        if corner in corners:
            raise MeasurementError(f"corner {corner} reported twice")
        corners[corner] = slack
    if sorted(corners) != sorted(CORNERS):
        raise MeasurementError(f"timing reports cover {sorted(corners)}, not {list(CORNERS)}")
    return min(min(slack.values()) for slack in corners.values())


# ============================================================================
# Command
# ============================================================================

def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing report {path}")
    return path.read_text()


def main(arguments):
    if len(arguments) != 4:
        raise MeasurementError("usage: flow_report DRC_REPORT ROUTE_LOG SLACK_SLOW SLACK_FAST")
    drc_report, route_log, *slack_reports = arguments
    log = read(route_log)
    violations = drc_count(read(drc_report), log) + antenna_count(log)
    slack = worst_slack([read(path) for path in slack_reports])
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {slack:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        print(f"flow report: {error}", file=sys.stderr)
        sys.exit(1)
