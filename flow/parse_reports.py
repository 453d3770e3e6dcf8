# ------------------------------------------------------------------------------
# parse_reports.py  slack and routing figures from the flow's reports
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DELAYS  = ("max", "min")

HEADER_PATTERN = re.compile(r"^corner (\S+) path_delay (\S+)\s*$")
SLACK_PATTERN  = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTER_PATTERN = re.compile(r"Number of violations = (\d+)")
OPEN_PATTERN   = re.compile(r"^unrouted nets (\d+)\s*$")


class ReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def corner_slacks(text):
    """Worst slack of each corner and check, keyed by (corner, delay)."""
    sections = {}
    current = None
    for line in text.splitlines():
        header = HEADER_PATTERN.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise ReportError(f"section {current} appears twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)

    slacks = {}
    for corner in CORNERS:
        for delay in DELAYS:
            key = (corner, delay)
            if key not in sections:
                raise ReportError(f"no section for corner {corner}, path_delay {delay}")
            lines = sections[key]
            if not any(line.strip() == f"Path Type: {delay}" for line in lines):
                raise ReportError(f"section {key} does not report a {delay} path")
            values = []
            for line in lines:
                match = SLACK_PATTERN.match(line)
                if match:
                    value = float(match.group(1))
                    violated = match.group(2) == "VIOLATED"
                    if (value < 0 and not violated) or (value > 0 and violated):
                        raise ReportError(f"section {key}: slack {value} marked {match.group(2)}")
                    values.append(value)
            if not values:
                raise ReportError(f"section {key} has no slack line")
            slacks[key] = min(values)

    unknown = set(sections) - set(slacks)
    if unknown:
        raise ReportError(f"unexpected sections {sorted(unknown)}")
    return slacks


def worst_slacks(slacks):
    """Worst setup and hold slack over the corners."""
    setup = min(slacks[(corner, "max")] for corner in CORNERS)
    hold  = min(slacks[(corner, "min")] for corner in CORNERS)
    return setup, hold


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

def drc_count(text):
    """Violations in the detailed router's DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count > 0:
            continue
        else:
            raise ReportError(f"unexpected line in DRC report: {line!r}")
    return count


def router_count(text):
    """Violations after the router's last iteration, from its log."""
    counts = ROUTER_PATTERN.findall(text)
    if not counts:
        raise ReportError("route log gives no violation count")
    return int(counts[-1])


def open_nets(text):
    matches = [OPEN_PATTERN.match(line) for line in text.splitlines()]
    counts = [int(match.group(1)) for match in matches if match]
    if len(counts) != 1:
        raise ReportError("routing report has no single unrouted count")
    return counts[0]


def violations(drc_text, route_log, routing_text):
    """Router DRC violations plus unrouted nets.

    The DRC report is empty when the route is clean, which a truncated file
    also is, so its count must agree with the router's own log.
    """
    from_report = drc_count(drc_text)
    from_log    = router_count(route_log)
    if from_report != from_log:
        raise ReportError(f"DRC report lists {from_report} violations, route log {from_log}")
    return from_report, open_nets(routing_text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing",    required=True)
    parser.add_argument("--drc",       required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--routing",   required=True)
    args = parser.parse_args(argv)

    try:
        slacks = corner_slacks(read(args.timing))
        setup, hold = worst_slacks(slacks)
        drc, unrouted = violations(read(args.drc), read(args.route_log), read(args.routing))
    except ReportError as error:
        print(f"parse_reports: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'max')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'min')]:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {drc + unrouted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
