import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"worst slack (max|min) (\S+)")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read ({error})") from None


def tagged(lines, tag, pattern):
    """Index and count of every line that carries the message tag; a tagged line that does not parse fails."""
    found = []
    for index, line in enumerate(lines):
        if tag not in line:
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise ReportError(f"unparsed line: {line.strip()}")
        found.append((index, int(match.group(1))))
    return found


# VIOLATIONS

def violations(route_log, drc_report):
    """DRC violations left by the last detailed-route pass, plus the nets that the antenna check after it flags."""
    lines = route_log.splitlines()
    route = tagged(lines, "DRT-0199", ROUTE_COUNT)
    if not route:
        raise ReportError("the route log has no violation count from detailed routing")
    last_route, drc = route[-1]

    antenna = [count for index, count in tagged(lines, "ANT-0002", ANTENNA_NETS) if index > last_route]
    if not antenna:
        raise ReportError("the route log has no antenna check after the last detailed route")

    # The DRC report is written by the same pass, so a count that differs means a stale or cut report.
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != drc:
        raise ReportError(f"the DRC report lists {listed} violations where the route log counts {drc}")

    return drc + antenna[-1]


# SLACK

def slacks(sta_log):
    """Worst setup and hold slack of one corner's timing run, in ns."""
    worst = {}
    for line in sta_log.splitlines():
        text = line.strip()

        # check_setup reports unconstrained endpoints, missing delays and loops as warnings.
        if text.startswith(("Warning", "Error")):
            raise ReportError(f"the timing run reports: {text}")

        if not text.startswith("worst slack"):
            continue
        match = WORST_SLACK.fullmatch(text)
        if not match:
            raise ReportError(f"unparsed line: {text}")
        check, value = match.groups()
        if check in worst:
            raise ReportError(f"worst {check} slack is reported twice")
        try:
            worst[check] = float(value)
        except ValueError:
            raise ReportError(f"unparsed slack: {text}") from None
        if not math.isfinite(worst[check]):
            raise ReportError(f"no constrained path: {text}")

    for check in ("max", "min"):
        if check not in worst:
            raise ReportError(f"the timing run has no worst {check} slack")
    return worst["max"], worst["min"]


def worst_over_corners(corners):
    """Lowest setup and lowest hold slack over a mapping of corner name to (setup, hold)."""
    if not corners:
        raise ReportError("no timing corner")
    setup = min(value[0] for value in corners.values())
    hold = min(value[1] for value in corners.values())
    return setup, hold


# COMMAND LINE

def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=LOG, got {text}")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's routed block")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--sta", action="append", type=corner_argument, required=True, metavar="CORNER=LOG")
    arguments = parser.parse_args(argv)

    try:
        count = violations(read(arguments.route_log), read(arguments.drc_report))
        corners = {}
        for name, path in arguments.sta:
            if name in corners:
                raise ReportError(f"corner {name} is given twice")
            corners[name] = slacks(read(path))
        setup, hold = worst_over_corners(corners)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
