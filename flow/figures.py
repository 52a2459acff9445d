"""Figures of the controller's place and route"""

import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")

ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"worst slack (max|min) (\w+) (-?\d+\.\d+)")

# OpenSTA gives a corner without a single timed path a slack of about 1e39 ns.
UNTIMED_NS = 1e6


class FlowReportError(Exception):
    pass


def violations(route_log):
    """Router DRC violations left at the end plus nets that break the antenna rule."""
    if not ROUTE_DONE.search(route_log):
        raise FlowReportError("detailed routing did not complete")
    drc = list(DRC_COUNT.finditer(route_log))
    antenna = list(ANTENNA_COUNT.finditer(route_log))
    if not drc:
        raise FlowReportError("no violation count of the detailed router")
    if not antenna or antenna[-1].start() < drc[-1].start():
        raise FlowReportError("no antenna check after detailed routing")
    return int(drc[-1].group(1)) + int(antenna[-1].group(1))


def corner_slacks(report):
    """Worst of setup and hold slack at each corner, in ns."""
    found = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"unparsed slack line: {line!r}")
        min_max, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (min_max, corner) in found:
            raise FlowReportError(f"{min_max} slack at {corner} given twice")
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowReportError(f"no timed path for {min_max} at {corner}")
        found[min_max, corner] = value
    slacks = {}
    for corner in CORNERS:
        missing = [min_max for min_max in ("max", "min") if (min_max, corner) not in found]
        if missing:
            raise FlowReportError(f"no {' or '.join(missing)} slack at {corner}")
        slacks[corner] = min(found["max", corner], found["min", corner])
    return slacks


def figures(route_log_path, slack_report_path):
    route_log = pathlib.Path(route_log_path).read_text()
    slacks = corner_slacks(pathlib.Path(slack_report_path).read_text())
    return {
        "violations": violations(route_log),
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
    }


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py ROUTE_LOG SLACK_REPORT", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], argv[2])
    except (OSError, FlowReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
