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
UNCONSTRAINED_REPORT = "6_unconstrained_{corner}.rpt"

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
SLACK = re.compile(r"(\S+) (\S+) (\S+) from (\S+) to (\S+)")
UNCONSTRAINED = re.compile(r"Warning: There (?:is (1) unconstrained endpoint|are (\d+) unconstrained endpoints)\.")
ENDPOINT = re.compile(r"  (\S+)")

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
    """Slack in ns of each corner and check, with its path's start and end point.

    Each line reads like 'slow setup 48.19 from _591_/Q(track_fall) to trk'.
    """
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise MeasurementError(f"{path}:{number}: not a corner slack: {line.strip()!r}")
        corner, check, text, start, end = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {text!r}")
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise MeasurementError(f"{path}:{number}: no constrained {check} path at {corner}")
        if (corner, check) in slacks:
            raise MeasurementError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = (value, start, end)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_paths(path):
    """The worst of the two corners for each check: {check: (slack in ns, corner, start, end)}."""
    slacks = corner_slacks(path)
    worst = {}
    for check in CHECKS:
        corner = min(CORNERS, key=lambda name: slacks[name, check][0])
        value, start, end = slacks[corner, check]
        worst[check] = (value, corner, start, end)
    return worst


def worst_slacks(path):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    worst = worst_paths(path)
    return tuple(worst[check][0] for check in CHECKS)


def unconstrained_at(path, corner):
    """Endpoints that OpenSTA's check_setup finds unconstrained, from one corner's report.

    The report holds check_setup's warning and its list, or nothing when every endpoint is
    constrained, and then a closing line 'checked at CORNER'.
    """
    lines = read_text(path).splitlines()
    closing = f"checked at {corner}"
    if not lines or lines[-1] != closing:
        raise MeasurementError(f"{path}: no closing line {closing!r}, the check did not finish")
    body = lines[:-1]
    if not body:
        return []
    match = UNCONSTRAINED.fullmatch(body[0])
    if not match:
        raise MeasurementError(f"{path}:1: not a check_setup count: {body[0]!r}")
    count = int(match[1] or match[2])
    names = []
    for number, line in enumerate(body[1:], 2):
        endpoint = ENDPOINT.fullmatch(line)
        if not endpoint:
            raise MeasurementError(f"{path}:{number}: not an endpoint: {line!r}")
        names.append(endpoint[1])
    if len(names) != count:
        raise MeasurementError(f"{path}: {len(names)} endpoints listed, check_setup counted {count}")
    return names


def unconstrained_endpoints(folder):
    """The unconstrained endpoints of the corner that has most, and that corner."""
    found = {corner: unconstrained_at(os.path.join(folder, UNCONSTRAINED_REPORT.format(corner=corner)), corner)
             for corner in CORNERS}
    corner = max(CORNERS, key=lambda name: len(found[name]))
    return found[corner], corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the control's OpenROAD flow run.")
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    args = parser.parse_args(argv)
    try:
        violations = drc_violations(os.path.join(args.logs, ROUTE_LOG), os.path.join(args.reports, DRC_REPORT))
        worst = worst_paths(os.path.join(args.reports, SLACK_REPORT))
        unconstrained, unconstrained_corner = unconstrained_endpoints(args.reports)
    except MeasurementError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for check in CHECKS:
        value, corner, start, end = worst[check]
        print(f"flow: worst {check} slack {value:.4f} ns at {corner}, from {start} to {end}", file=sys.stderr)
    if unconstrained:
        print(f"flow: unconstrained at {unconstrained_corner}: {' '.join(unconstrained)}", file=sys.stderr)
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"unconstrained_endpoints = {len(unconstrained)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
