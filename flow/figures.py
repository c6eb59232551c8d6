#!/usr/bin/env python3
# ==============================================================================
# figures.py
# Flow figures from route metrics and timing logs
# ==============================================================================
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_KEY = "detailedroute__route__drc_errors"

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(r"^corner (\S+)$")
UNITS_LINE = re.compile(r"^\s*time (\S+)$")
START_LINE = re.compile(r"^Startpoint: ")
TYPE_LINE = re.compile(r"^Path Type: (max|min)$")
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$")
AREA_LINE = re.compile(rf"^Design area ({NUMBER}) um\^2 ")
DELAY_KEYS = ("cmpout_max_ns", "cmpout_min_ns")
DELAY_LINE = re.compile(r"^(\w+) = (\d+\.\d+)$")


class FigureError(Exception):
    pass


def route_violations(path):
    """The violation count that the detailed router left."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}") from error
    count = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path}: no count under {ROUTE_KEY}")
    return count


def timing(path, corner):
    """Worst setup and hold slack (ns) and the design area (um2) of one log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from error

    corners = [match.group(1) for match in map(CORNER_LINE.match, lines) if match]
    if corners != [corner]:
        raise FigureError(f"{path}: corner lines {corners}, expected [{corner!r}]")
    units = [match.group(1) for match in map(UNITS_LINE.match, lines) if match]
    if units != ["1ns"]:
        raise FigureError(f"{path}: time units {units}, expected ['1ns']")
    if any(line.strip() == "No paths found." for line in lines):
        raise FigureError(f"{path}: a report found no paths")

    # Every path has one type and ends at its slack line.
    worst = {}
    kind = None
    in_path = False
    for number, line in enumerate(lines, 1):
        if START_LINE.match(line):
            if in_path:
                raise FigureError(f"{path}:{number}: path without a slack line")
            in_path, kind = True, None
        elif in_path and (match := TYPE_LINE.match(line)):
            if kind is not None:
                raise FigureError(f"{path}:{number}: second path type in one path")
            kind = match.group(1)
        elif in_path and "slack (" in line:
            match = SLACK_LINE.match(line)
            if match is None or kind is None:
                raise FigureError(f"{path}:{number}: unread slack line: {line.strip()}")
            slack = float(match.group(1))
            if slack < 0 if match.group(2) == "MET" else slack > 0:
                raise FigureError(f"{path}:{number}: slack and verdict disagree")
            worst[kind] = min(worst.get(kind, slack), slack)
            in_path = False
    if in_path:
        raise FigureError(f"{path}: last path without a slack line")
    for kind in ("max", "min"):
        if kind not in worst:
            raise FigureError(f"{path}: no {kind} path")

    areas = [float(match.group(1)) for match in map(AREA_LINE.match, lines) if match]
    if len(areas) != 1:
        raise FigureError(f"{path}: {len(areas)} design area lines, expected 1")
    return worst["max"], worst["min"], areas[0]


def cmpout_delays(path):
    """{key: ns} of the CMPOUT delays that decision.py wrote for the SDC, read
    as strictly as the SDC reads them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error}") from error
    found = {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = DELAY_LINE.match(line)
        if match is None or match.group(1) not in DELAY_KEYS or match.group(1) in found:
            raise FigureError(f"{path}:{number}: unread line: {line}")
        found[match.group(1)] = float(match.group(2))
    missing = [key for key in DELAY_KEYS if key not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    if not 0 < found["cmpout_min_ns"] <= found["cmpout_max_ns"]:
        raise FigureError(f"{path}: earliest {found['cmpout_min_ns']:g} ns against latest "
                          f"{found['cmpout_max_ns']:g} ns")
    return {key: found[key] for key in DELAY_KEYS}


def figures(route_metrics, logs, delays):
    """The figures in print order, from the metrics file, {corner: log} and
    the CMPOUT delay file."""
    found = {"route_violations": route_violations(route_metrics)}
    areas = []
    for corner in CORNERS:
        setup, hold, area = timing(logs[corner], corner)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
        areas.append(area)
    if len(set(areas)) != 1:
        raise FigureError(f"the corners give design areas {areas}")
    found["area_um2"] = areas[0]
    found.update(cmpout_delays(delays))
    return found


def main(argv):
    if len(argv) != 5:
        print("usage: figures.py ROUTE_METRICS SLOW_LOG FAST_LOG CMPOUT_DELAYS", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], dict(zip(CORNERS, argv[2:4])), argv[4])
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
