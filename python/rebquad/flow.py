"""Reading the routed flow's reports of the logic."""

import json
import re
from pathlib import Path

from rebquad.spectrum import MeasurementError

NUMBER = r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
MAKE_VARIABLE = re.compile(r"^(\w+): ?(.*)$")
VIOLATION = re.compile(r"^violation type: \S")
VIOLATION_DETAIL = re.compile(r"^\s+[\w ]+:")
VIOLATION_BOX = re.compile(rf"^\s+bbox = \(\s*{NUMBER}, {NUMBER}\s*\) - \(\s*{NUMBER}, {NUMBER}\s*\) on Layer \S+$")

# OpenSTA gives an unconstrained design a slack of 1e30
LARGEST_SLACK_NS = 1e6


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def read_make_variables(text, names):
    """Values that the flow's Makefile gave for print-NAME, one 'NAME: value' line each."""
    found = {}
    for line in text.splitlines():
        match = MAKE_VARIABLE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise MeasurementError(f"the flow's Makefile gave no {', '.join(missing)}")
    return found


def count_drc_violations(path):
    """Violations in the detailed router's DRC report; an empty report means none."""
    boxes = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            boxes.append(0)
        elif boxes and VIOLATION_BOX.match(line):
            boxes[-1] += 1
        elif not (boxes and VIOLATION_DETAIL.match(line)):
            raise MeasurementError(f"{path}:{number}: unparsed line: {line.strip()}")
    if any(count != 1 for count in boxes):
        raise MeasurementError(f"{path} has a violation without exactly one bbox")
    return len(boxes)


def read_route_metrics(path):
    """DRC errors and antenna-violating nets that the flow recorded after detailed routing."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasurementError(f"{path} lacks a count for {key}")
        counts.append(value)
    return tuple(counts)


def route_violations(drc_report, metrics):
    """DRC violations left after detailed routing plus antenna violations, checked against the flow's own count."""
    listed = count_drc_violations(drc_report)
    errors, antennas = read_route_metrics(metrics)
    if listed != errors:
        raise MeasurementError(f"{drc_report} lists {listed} violations where {metrics} counts {errors}")
    return listed + antennas


def read_worst_slacks(path, liberty):
    """Worst setup and hold slack in ns from one corner's timing report."""
    text = read_text(path)
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if f"liberty {liberty}" not in lines:
        raise MeasurementError(f"{path} was not timed with {liberty}")
    if "time_unit ns" not in lines:
        raise MeasurementError(f"{path} does not give its times in ns")
    slacks = {}
    for line in lines:
        if line.startswith("worst slack"):
            match = SLACK.match(line)
            if not match:
                raise MeasurementError(f"{path}: unparsed line: {line}")
            if match.group(1) in slacks:
                raise MeasurementError(f"{path} gives the {match.group(1)} slack twice")
            slacks[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in slacks:
            raise MeasurementError(f"{path} lacks the worst {side} slack")
        if abs(slacks[side]) >= LARGEST_SLACK_NS:
            raise MeasurementError(f"{path}: no constrained {side} path")
    return slacks["max"], slacks["min"]


def flow_figures(drc_report, metrics, slow_report, slow_liberty, fast_report, fast_liberty):
    violations = route_violations(drc_report, metrics)
    setup_slow, hold_slow = read_worst_slacks(slow_report, slow_liberty)
    setup_fast, hold_fast = read_worst_slacks(fast_report, fast_liberty)
    return {
        "route_violations": violations,
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
    }
