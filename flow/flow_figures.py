#!/usr/bin/env python3
"""Figures of the routed DWA logic: violations and the worst slack over the slow and fast corners."""

import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def timing_figures(text):
    """Worst setup and hold slack over both corners, antenna and open nets, from the timing log."""
    slack = {}
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "slack":
            match = re.fullmatch(r"slack (slow|fast) (setup|hold) (\S+) paths (\d+)", line.strip())
            if not match:
                raise ReportError(f"unparsed slack line: {line.strip()}")
            corner, check, value, paths = match.groups()
            if int(paths) == 0:
                raise ReportError(f"no {check} paths timed at the {corner} corner")
            try:
                number = float(value)
            except ValueError:
                raise ReportError(f"slack is not a number: {line.strip()}") from None
            if (corner, check) in slack:
                raise ReportError(f"{corner} {check} slack given twice")
            slack[(corner, check)] = number
        elif words[0] in ("antenna_nets", "open_nets", "unconstrained_endpoints"):
            if len(words) != 2 or not words[1].isdigit():
                raise ReportError(f"unparsed count line: {line.strip()}")
            counts[words[0]] = int(words[1])
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    missing += [name for name in ("antenna_nets", "open_nets", "unconstrained_endpoints")
                if name not in counts]
    if missing:
        raise ReportError(f"missing from the timing log: {', '.join(missing)}")
    if counts["unconstrained_endpoints"]:
        raise ReportError(f"{counts['unconstrained_endpoints']} endpoints are not timed")
    return {
        "setup_slack_ns": min(slack[(c, "setup")] for c in CORNERS),
        "hold_slack_ns": min(slack[(c, "hold")] for c in CORNERS),
        "antenna_nets": counts["antenna_nets"],
        "open_nets": counts["open_nets"],
    }


def route_drc(text):
    """DRC errors left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unreadable: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool):
        raise ReportError("route metrics give no DRC count")
    return value


def main(argv):
    if len(argv) != 3:
        print("usage: flow_figures.py TIMING_LOG ROUTE_JSON", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as timing_file, open(argv[2]) as route_file:
            figures = timing_figures(timing_file.read())
            drc = route_drc(route_file.read())
    except (OSError, ReportError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {figures['antenna_nets']}")
    print(f"open_nets = {figures['open_nets']}")
    print(f"violations = {drc + figures['antenna_nets'] + figures['open_nets']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
