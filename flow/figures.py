import argparse
import re
import sys
from pathlib import Path

DRC_ENTRY = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs:.*|congestion information:.*|bbox = \(.*\) on Layer \S+)$")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")


class ReportError(ValueError):
    pass


def drc_entries(text):
    """Violations listed in a detailed-route DRC report. Every line must be understood."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif not (count and DRC_DETAIL.match(line)):
            raise ReportError(f"DRC report line {number} not understood: {line.strip()}")
    return count


def route_violations(text):
    """Violations left after the router's last iteration, from its log."""
    counts = [int(m.group(1)) for m in map(ROUTE_COUNT.match, text.splitlines()) if m]
    if not counts:
        raise ReportError("the route log gives no violation count")
    return counts[-1]


def antenna_nets(text):
    """Nets that break the antenna rule, from a log with exactly one check_antennas run."""
    counts = [int(m.group(1)) for m in map(ANTENNA_NETS.match, text.splitlines()) if m]
    if len(counts) != 1:
        raise ReportError(f"expected one antenna check in the log, found {len(counts)}")
    return counts[0]


def worst_slack(text, delay):
    """Worst slack in ns from the single report_worst_slack line of a slack run."""
    found = [m for m in map(WORST_SLACK.match, text.splitlines()) if m]
    if len(found) != 1 or found[0].group(1) != delay:
        raise ReportError(f"expected one 'worst slack {delay}' line, found {len(found)}")
    try:
        slack = float(found[0].group(2))
    except ValueError:
        raise ReportError(f"worst slack is not a number: {found[0].group(2)}") from None
    # OpenSTA reports an unconstrained design as a huge slack.
    if not abs(slack) < 1.0e3:
        raise ReportError(f"worst slack {slack} ns means no path was timed")
    return slack


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--antenna-log", required=True)
    parser.add_argument("--setup-log", required=True)
    parser.add_argument("--hold-log", required=True)
    args = parser.parse_args(argv)

    try:
        drc = drc_entries(read(args.drc_report))
        routed = route_violations(read(args.route_log))
        if drc != routed:
            raise ReportError(f"DRC report lists {drc} violations, the router's log {routed}")
        antenna = antenna_nets(read(args.antenna_log))
        setup = worst_slack(read(args.setup_log), "max")
        hold = worst_slack(read(args.hold_log), "min")
    except ReportError as error:
        print(f"ERROR {error}")
        return 1

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
