#!/usr/bin/env python3
# Flow figures of the routed sequencer

import argparse
import math
import re
import sys
from pathlib import Path

SLACK_REPORT = "reports/{platform}/{design}/{variant}/6_corner_slack.rpt"
ROUTE_LOG = "logs/{platform}/{design}/{variant}/5_2_route.log"
SETUP_CORNER = "slow"
HOLD_CORNER = "fast"

SLACK_LINE = re.compile(r"(?P<corner>\w+) (?P<check>setup|hold) slack_ns (?P<value>\S+)")
DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (?P<count>\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (?P<count>\d+) net violations\.")


class ReportError(Exception):
    pass


def progress(message):
    print(f"flow_report: {message}", file=sys.stderr, flush=True)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read the {what}: {error}") from error


def read_slack(path):
    """Return {(corner, check): slack in ns} from the flow's corner report."""
    slacks = {}
    for number, line in enumerate(read_text(path, "slack report").splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack {match['value']!r} is not a number")
        key = (match["corner"], match["check"])
        if key in slacks:
            raise ReportError(f"{path}:{number}: {key[1]} slack of corner {key[0]} given twice")
        slacks[key] = value
    for key in ((SETUP_CORNER, "setup"), (HOLD_CORNER, "hold")):
        if key not in slacks:
            raise ReportError(f"{path} has no {key[1]} slack for corner {key[0]}")
    return slacks


def last_count(path, text, pattern, tag, what):
    """Return the count of the last line that carries the tag, which must match the pattern."""
    count = None
    for number, line in enumerate(text.splitlines(), 1):
        if tag not in line:
            continue
        match = pattern.search(line)
        if not match:
            raise ReportError(f"{path}:{number}: unreadable {what} line {line.strip()!r}")
        count = int(match["count"])
    if count is None:
        raise ReportError(f"{path} has no {what} count ({tag})")
    return count


def read_violations(path):
    """Return the final routing DRC and antenna violation counts of the route log."""
    text = read_text(path, "route log")
    drc = last_count(path, text, DRC_LINE, "DRT-0199", "routing DRC")
    antenna = last_count(path, text, ANTENNA_LINE, "ANT-0002", "antenna")
    return drc, antenna


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the worst setup and hold slack and the routing violations of a "
                    "finished OpenROAD flow run.")
    parser.add_argument("--work", default="build/flow",
                        help="the flow's WORK_HOME (default build/flow)")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="sequencer")
    parser.add_argument("--variant", default="base")
    args = parser.parse_args(argv)
    names = {"platform": args.platform, "design": args.design, "variant": args.variant}
    slack_path = Path(args.work) / SLACK_REPORT.format(**names)
    route_path = Path(args.work) / ROUTE_LOG.format(**names)

    try:
        progress(f"reading {slack_path}")
        slacks = read_slack(slack_path)
        for (corner, check), value in sorted(slacks.items()):
            progress(f"{corner} {check} slack {value:g} ns")
        progress(f"reading {route_path}")
        drc, antenna = read_violations(route_path)
        progress(f"{drc} routing DRC violations, {antenna} antenna violations")
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {slacks[(SETUP_CORNER, 'setup')]:.4f}")
    print(f"hold_slack_ns = {slacks[(HOLD_CORNER, 'hold')]:.4f}")
    print(f"violations = {drc + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
