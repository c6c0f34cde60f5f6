"""Worst slack over the flow's corners, and the detailed router's violations."""

import argparse
import math
import re
import sys
from pathlib import Path

SLACK_KEYS = ("setup_slack_ns", "hold_slack_ns")

# OpenSTA reports a slack of about 1e30 when no path reaches a check
UNTIMED_NS = 1e6

VIOLATION = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:.*"),
    re.compile(r"\tbbox = \(.+\) - \(.+\) on Layer \S+"),
)


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from error


def count_violations(text, source):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % len(VIOLATION):
        raise FigureError(f"{source}: {len(lines)} lines do not form whole violations")
    for number, line in enumerate(lines):
        if not VIOLATION[number % len(VIOLATION)].fullmatch(line):
            raise FigureError(f"{source}: line {number + 1} is no part of a violation: {line!r}")
    return len(lines) // len(VIOLATION)


def read_slacks(text, corner, source):
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] in found:
            raise FigureError(f"{source}: unexpected line {line!r}")
        found[fields[0]] = fields[1]

    if found.get("corner") != corner:
        raise FigureError(f"{source}: written for corner {found.get('corner')!r}, not {corner!r}")
    if set(found) != {"corner", *SLACK_KEYS}:
        raise FigureError(f"{source}: holds {sorted(found)}, not {['corner', *SLACK_KEYS]}")

    slacks = {}
    for key in SLACK_KEYS:
        try:
            value = float(found[key])
        except ValueError:
            raise FigureError(f"{source}: {key} {found[key]!r} is no number") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FigureError(f"{source}: {key} {found[key]} means no path was timed")
        slacks[key] = value
    return slacks


def worst_slacks(by_corner):
    if not by_corner:
        raise FigureError("no corner was timed")
    return {key: min(slacks[key] for slacks in by_corner.values()) for key in SLACK_KEYS}


def figures(reports, corners):
    by_corner = {}
    for corner in corners:
        path = Path(reports) / f"7_timing_{corner}.txt"
        by_corner[corner] = read_slacks(read_text(path), corner, path)
    result = worst_slacks(by_corner)

    counts = []
    for name in ("5_route_drc.rpt", "7_final_drc.rpt"):
        path = Path(reports) / name
        counts.append(count_violations(read_text(path), path))
    result["route_violations"] = max(counts)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="the flow's report folder")
    parser.add_argument("corners", nargs="+", help="corners that the timing step wrote")
    args = parser.parse_args(argv)

    try:
        result = figures(args.reports, args.corners)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
