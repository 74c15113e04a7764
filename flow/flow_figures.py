"""Figures of the cal_fsm flow from its reports and metrics."""
import json
import math
import pathlib
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A slack this large means the timer found no constrained path
UNCONSTRAINED_NS = 1e6

# The corner report is rounded to 0.1 ps, the metrics are not
AGREEMENT_NS = 0.001

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:( \S+)*"),
    re.compile(r"bbox = \(.*\) - \(.*\)( on Layer \S+)?"),
)
SLACK_LINE = re.compile(r"(\w+) (setup|hold) (\S+)")


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def metric(path, key):
    try:
        values = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(values, dict) or key not in values:
        raise FlowError(f"{path} has no metric {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return number(str(value), f"{path}: {key}")


def drc_count(path):
    """Violations listed in a detailed-routing DRC report; an empty report lists none."""
    count = 0
    for index, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise FlowError(f"{path}:{index}: unknown line {line!r}")
        count += line.startswith("violation type:")
    return count


def route_violations(metrics_path, drc_path):
    """Violations at the end of detailed routing, where the metric and the report agree."""
    counted = metric(metrics_path, "detailedroute__route__drc_errors")
    if counted < 0 or counted != int(counted):
        raise FlowError(f"{metrics_path}: {counted:g} is no count of violations")
    listed = drc_count(drc_path)
    if listed != counted:
        raise FlowError(f"{metrics_path} counts {counted:g} violations, {drc_path} lists {listed}")
    return int(counted)


def corner_slacks(path):
    """{corner: {check: slack in ns}} from the corner report, with every corner and check given once."""
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0].split() != ["corner", "check", "worst_slack_ns"]:
        raise FlowError(f"{path} does not start with its header")
    found = {}
    for index, line in enumerate(lines[1:], 2):
        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise FlowError(f"{path}:{index}: unknown line {line!r}")
        corner, check, text = match.groups()
        if check in found.setdefault(corner, {}):
            raise FlowError(f"{path}: {corner} {check} is given twice")
        value = number(text, f"{path}:{index}")
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}:{index}: {corner} {check} slack {text} means no constrained path")
        found[corner][check] = value
    for corner in CORNERS:
        for check in CHECKS:
            if check not in found.get(corner, {}):
                raise FlowError(f"{path} has no {check} slack at the {corner} corner")
    return found


def worst_slacks(corner_path, metrics_path):
    """(setup, hold) worst over the corners, in ns, checked against the stage's own worst."""
    slacks = corner_slacks(corner_path)
    worst = {}
    for check in CHECKS:
        worst[check] = min(slacks[corner][check] for corner in CORNERS)
        overall = metric(metrics_path, f"finish__timing__{check}__ws")
        if abs(overall - worst[check]) > AGREEMENT_NS:
            raise FlowError(f"worst {check} slack {worst[check]:.4f} ns over the corners in {corner_path}, "
                            f"but {overall:.4f} ns in {metrics_path}")
    return worst["setup"], worst["hold"]


def read(logs, reports):
    """The bench's figures from the flow's log and report folders."""
    logs, reports = pathlib.Path(logs), pathlib.Path(reports)
    setup, hold = worst_slacks(reports / "6_corner_slack.rpt", logs / "6_report.json")
    return {
        "route_violations": route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
