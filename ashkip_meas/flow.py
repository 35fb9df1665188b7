import argparse
import math
import os
import re
import sys

from .wrdata import MeasurementError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
SLACK_REPORT = "6_corner_slack.rpt"

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"(\S+) (\S+) (\S+)")

# OpenSTA reports a slack of 1e30 s where no path is constrained
NO_PATH_NS = 1e9


def read_text(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file, the flow wrote no report")
    with open(path) as handle:
        return handle.read()


def drc_violations(log_path, report_path):
    """Routing violations left after detailed routing.

    The router logs a count after every iteration, and the last one stands. Its report lists
    each violation that remains, and is empty when none does, so the two must agree.
    """
    counts = VIOLATIONS.findall(read_text(log_path))
    if not counts:
        raise MeasurementError(f"{log_path}: no violation count, detailed routing did not finish")
    count = int(counts[-1])
    listed = sum(1 for line in read_text(report_path).splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise MeasurementError(f"{report_path}: {listed} violations listed, the router logged {count}")
    return count


def corner_slacks(path):
    """Slack in ns of each corner and check, from lines such as 'slow setup 48.19'."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise MeasurementError(f"{path}:{number}: not a corner slack: {line.strip()!r}")
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {text!r}")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise MeasurementError(f"{path}:{number}: no constrained {check} path at {corner}")
        if (corner, check) in slacks:
            raise MeasurementError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(path):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slacks = corner_slacks(path)
    return tuple(min(slacks[corner, check] for corner in CORNERS) for check in CHECKS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the control's OpenROAD flow run.")
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    args = parser.parse_args(argv)
    try:
        violations = drc_violations(os.path.join(args.logs, ROUTE_LOG), os.path.join(args.reports, DRC_REPORT))
        setup, hold = worst_slacks(os.path.join(args.reports, SLACK_REPORT))
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
