"""Route and slack figures of the trim logic, read from the OpenROAD logs of flow/run.sh."""

import argparse
import math
import pathlib
import re
import sys

SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.M)
MARKERS = re.compile(r"^drc_markers (\S+)[ \t]*$", re.M)
ERROR = re.compile(r"^(\[ERROR|Error)", re.M)


class FlowError(Exception):
    pass


def check_log(log, name):
    found = ERROR.search(log)
    if found:
        line = log[found.start():].splitlines()[0]
        raise FlowError(f"{name}: {line}")


def worst_slack(log, name):
    """Worst of setup and hold slack at one corner, in ns."""
    check_log(log, name)
    slack = {}
    for side, text in SLACK.findall(log):
        if side in slack:
            raise FlowError(f"{name}: more than one worst {side} slack")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{name}: cannot read worst {side} slack '{text}'") from None
        if not math.isfinite(value):
            raise FlowError(f"{name}: worst {side} slack is {text}, so no path is timed")
        slack[side] = value
    for side in ("max", "min"):
        if side not in slack:
            raise FlowError(f"{name}: no worst {side} slack")
    return min(slack.values())


def route_violations(log, report, name):
    """Markers that check_drc left in the database, which must match its report."""
    check_log(log, name)
    lines = MARKERS.findall(log)
    if len(lines) != 1:
        raise FlowError(f"{name}: expected one drc_markers line, found {len(lines)}")
    try:
        markers = int(lines[0])
    except ValueError:
        raise FlowError(f"{name}: cannot read drc_markers '{lines[0]}'") from None
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    if listed != markers:
        raise FlowError(f"{name}: {markers} markers but {listed} violations in the report")
    return markers


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    parser.add_argument("--route", required=True, help="log of the design-rule check")
    parser.add_argument("--drc", required=True, help="report written by check_drc")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read(args.route), read(args.drc), args.route)
        slow = worst_slack(read(args.slow), args.slow)
        fast = worst_slack(read(args.fast), args.fast)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
