"""Figures of the controller's OpenROAD run: route violations and worst slack over the corners.

Run as `python3 -m lo_align.flow ROUTE_METRICS TIMING_LOG...` from the project root.
"""

import json
import math
import re
import sys

SLACK = re.compile(r"slack (setup|hold) (\S+) (\S+)")
# OpenSTA gives a slack near 1e30 ns when no path is constrained
LARGEST_SLACK_NS = 1e3
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FigureError(Exception):
    pass


def corner_slacks(text):
    """(corner, setup slack, hold slack) in ns from the log of one corner's timing run."""
    corners = set()
    slacks = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if not match:
            continue
        kind, corner, value = match.groups()
        if kind in slacks:
            raise FigureError(f"{kind} slack given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"{kind} slack at {corner} is not a number: {value}") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FigureError(f"{kind} slack at {corner} is {value}, so no path was timed")
        corners.add(corner)
        slacks[kind] = slack
    missing = sorted({"setup", "hold"} - slacks.keys())
    if missing:
        raise FigureError(f"no {' or '.join(missing)} slack in the log")
    if len(corners) != 1:
        raise FigureError(f"one log names corners {', '.join(sorted(corners))}")
    return corners.pop(), slacks["setup"], slacks["hold"]


def route_violations(metrics):
    """Violations that the detailed router left, from its stage's JSON metrics."""
    try:
        count = json.loads(metrics)[ROUTE_METRIC]
    except (ValueError, KeyError, TypeError):
        raise FigureError(f"no {ROUTE_METRIC} in the route metrics") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{ROUTE_METRIC} is {count!r}, not a count")
    return count


def figures(metrics, logs):
    """The three figures, with the worst slack over every corner's log."""
    corners = [corner_slacks(text) for text in logs]
    names = [corner for corner, _, _ in corners]
    if not names or len(set(names)) != len(names):
        raise FigureError(f"corners timed: {', '.join(names) or 'none'}")
    return {
        "route_violations": route_violations(metrics),
        "setup_slack_ns": min(setup for _, setup, _ in corners),
        "hold_slack_ns": min(hold for _, _, hold in corners),
    }, corners


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m lo_align.flow ROUTE_METRICS TIMING_LOG...", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in arguments:
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
        result, corners = figures(texts[0], texts[1:])
    except (OSError, FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner, setup, hold in corners:
        print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
