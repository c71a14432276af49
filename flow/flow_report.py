#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")

NUMBER = r"-?\d+\.\d+"
LIBRARY = re.compile(r"library (\S+)$")
FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.$")
PATH_TYPE = re.compile(r"Path Type: (max|min)$")
SLACK = re.compile(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$")
WORST = re.compile(rf"worst slack (max|min) ({NUMBER})$")

# the tree builder's dummy loads drive no net, so they carry no parasitics
DUMMY_LOAD = re.compile(r"clkload\d+/\S+$")

ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(ValueError):
    pass


def _number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what} is not a finite number: {text}")
    return value


def check_library(lines, corner):
    if corner not in CORNERS:
        raise ReportError(f"unknown corner {corner!r}")
    names = []
    for line in lines:
        if line.startswith("library"):
            match = LIBRARY.match(line)
            if not match:
                raise ReportError(f"unparsed library line: {line!r}")
            names.append(match.group(1))
    if len(names) != 1:
        raise ReportError(f"expected one Liberty library, found {len(names)}")
    if corner not in names[0].split("_"):
        raise ReportError(f"library {names[0]} is not the {corner} corner")


def check_annotation(lines):
    listed = {}
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.startswith("Found"):
            continue
        match = FOUND.match(line)
        if not match:
            raise ReportError(f"unparsed annotation line: {line!r}")
        kind = match.group(2)
        if kind in listed:
            raise ReportError(f"annotation of {kind} drivers reported twice")
        count = int(match.group(1))
        pins = lines[index:index + count]
        if len(pins) != count or not all(re.match(r" \S+/\S+$", pin) for pin in pins):
            raise ReportError(f"{count} {kind} drivers counted, not all listed")
        listed[kind] = [pin.strip() for pin in pins]
        index += count
    for kind in ("unannotated", "partially unannotated"):
        if kind not in listed:
            raise ReportError(f"no count of {kind} drivers")
    if listed["partially unannotated"]:
        raise ReportError(f"{len(listed['partially unannotated'])} drivers partly annotated")
    missing = [pin for pin in listed["unannotated"] if not DUMMY_LOAD.match(pin)]
    if missing:
        raise ReportError(f"no parasitics on {', '.join(missing)}")


def path_slacks(lines):
    slacks = {"max": [], "min": []}
    path_type = None
    for line in lines:
        if line.startswith("Startpoint:"):
            if path_type is not None:
                raise ReportError("a path without slack")
            path_type = "start"
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if not match or path_type != "start":
                raise ReportError(f"unparsed path type: {line!r}")
            path_type = match.group(1)
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match or path_type not in slacks:
                raise ReportError(f"unparsed slack line: {line!r}")
            value = _number(match.group(1), "slack")
            if (match.group(2) == "MET") != (value >= 0):
                raise ReportError(f"slack and verdict disagree: {line.strip()!r}")
            slacks[path_type].append(value)
            path_type = None
    if path_type is not None:
        raise ReportError("the last path has no slack")
    return slacks


def worst_lines(lines):
    worst = {}
    for line in lines:
        if line.startswith("worst slack"):
            match = WORST.match(line)
            if not match:
                raise ReportError(f"unparsed worst slack line: {line!r}")
            if match.group(1) in worst:
                raise ReportError(f"worst {match.group(1)} slack reported twice")
            worst[match.group(1)] = _number(match.group(2), "worst slack")
    return worst


def corner_slacks(text, corner):
    """Setup and hold slack in ns from the timing report of one corner."""
    lines = text.splitlines()
    check_library(lines, corner)
    check_annotation(lines)
    slacks = path_slacks(lines)
    worst = worst_lines(lines)
    result = []
    for path_type, check in (("max", "setup"), ("min", "hold")):
        if not slacks[path_type]:
            raise ReportError(f"no {check} path in the {corner} report")
        if path_type not in worst:
            raise ReportError(f"no worst {path_type} slack in the {corner} report")
        value = min(slacks[path_type])
        if abs(value - worst[path_type]) > 1e-4:
            raise ReportError(
                f"{corner} {check}: worst path {value} and worst slack "
                f"{worst[path_type]} disagree")
        result.append(value)
    return tuple(result)


def drc_entries(text):
    count = 0
    bounded = True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not bounded:
                raise ReportError("a violation without a box")
            count += 1
            bounded = False
        elif count and line.lstrip().startswith("srcs:"):
            continue
        elif count and re.match(r"\s+bbox = \(.*\) on Layer \S+$", line):
            bounded = True
        else:
            raise ReportError(f"unparsed violation line: {line!r}")
    if not bounded:
        raise ReportError("a violation without a box")
    return count


def route_violations(metrics_text, drc_text):
    """Violations left by the detailed router, from its metrics and its report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"route metrics have no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{ROUTE_METRIC} is not a count: {count!r}")
    listed = drc_entries(drc_text)
    if listed != count:
        raise ReportError(f"route metrics count {count} violations, the report lists {listed}")
    return count


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    parser.add_argument("--metrics", required=True, help="metrics of the detailed route")
    parser.add_argument("--drc", required=True, help="violation report of the detailed route")
    args = parser.parse_args(argv)

    try:
        setup_slow, hold_slow = corner_slacks(read(args.slow), "slow")
        setup_fast, hold_fast = corner_slacks(read(args.fast), "fast")
        violations = route_violations(read(args.metrics), read(args.drc))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
