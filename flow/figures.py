#!/usr/bin/env python3
"""Figures of the routed gribuf_ctrl, read from the flow's reports and our own timing reports."""

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree

PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$")
CHECKS = {"max": "setup", "min": "hold"}


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}")


def worst_slacks(path):
    """Worst setup and hold slack of a report_checks report, in ns."""
    worst = {}
    check = None
    for number, line in enumerate(read(path).splitlines(), 1):
        found = PATH_TYPE.match(line)
        if found:
            if check:
                raise ReportError(f"{path}:{number}: the path before this one has no slack line")
            if found[1] not in CHECKS:
                raise ReportError(f"{path}:{number}: unknown path type {found[1]}")
            check = CHECKS[found[1]]
        elif "slack" in line:
            found = SLACK.match(line)
            if not found or not check:
                raise ReportError(f"{path}:{number}: can't read the slack in '{line.strip()}'")
            worst[check] = min(worst.get(check, float("inf")), float(found[1]))
            check = None
    if check:
        raise ReportError(f"{path}: the last path has no slack line")
    for name in CHECKS.values():
        if name not in worst:
            raise ReportError(f"{path}: no {name} path")
    return worst["setup"], worst["hold"]


def metric(path, key, whole=False):
    """One metric of the flow's JSON. The flow repeats some keys, so every copy must agree."""
    try:
        found = [value for name, value in json.loads(read(path), object_pairs_hook=list) if name == key]
    except (ValueError, TypeError) as error:
        raise ReportError(f"{path} holds no metrics: {error}")
    kinds = int if whole else (int, float)
    if not found or any(value != found[0] for value in found):
        raise ReportError(f"{path}: {key} is given {len(found)} times, not once or alike")
    value = found[0]
    if isinstance(value, bool) or not isinstance(value, kinds) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, no {'count' if whole else 'figure'}")
    return value


def drc_items(path):
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path} is no finished KLayout report database")
    return len(items.findall("item"))


def size(arguments):
    return [
        ("area_um2", metric(arguments.final, "finish__design__core__area")),
        ("cells", metric(arguments.final, "finish__design__instance__count__stdcell", whole=True)),
    ]


def figures(arguments):
    if arguments.size_only:
        return size(arguments)
    setup_slow, hold_slow = worst_slacks(arguments.slow)
    setup_fast, hold_fast = worst_slacks(arguments.fast)
    violations = (
        metric(arguments.route, "detailedroute__route__drc_errors", whole=True)
        + metric(arguments.route, "detailedroute__antenna__violating__nets", whole=True)
        + drc_items(arguments.drc)
    )
    return [
        ("violations", violations),
        ("setup_slow_ns", setup_slow),
        ("hold_slow_ns", hold_slow),
        ("setup_fast_ns", setup_fast),
        ("hold_fast_ns", hold_fast),
    ] + size(arguments)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", help="report_checks at the slow corner")
    parser.add_argument("--fast", help="report_checks at the fast corner")
    parser.add_argument("--route", help="metrics of the detailed route")
    parser.add_argument("--final", required=True, help="metrics of the final report")
    parser.add_argument("--drc", help="KLayout DRC report database")
    parser.add_argument("--size-only", action="store_true",
                        help="area and cells alone, from a run of the flow without DRC and timing")
    arguments = parser.parse_args()
    reports = {"--slow": arguments.slow, "--fast": arguments.fast, "--route": arguments.route, "--drc": arguments.drc}
    if arguments.size_only and any(reports.values()):
        parser.error("--size-only reads the final report alone")
    if not arguments.size_only and not all(reports.values()):
        parser.error(f"the reports {', '.join(name for name, path in reports.items() if not path)} are missing")
    try:
        lines = figures(arguments)
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
