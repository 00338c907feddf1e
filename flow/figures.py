"""Figures from the flow's own reports."""

import json
import re
import sys

CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}

SLACK = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
DELAY = {"setup": "max", "hold": "min"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{what}: '{text}' is not a number")
    return float(text)


def sections(text):
    found = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise FigureError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {title: "\n".join(lines) for title, lines in found.items()}


def section(found, title):
    if title not in found:
        raise FigureError(f"section '{title}' is missing")
    return found[title]


def worst_slack(text, corner, delay, what):
    # Take the least slack over the path groups
    slacks = []
    paths = 0
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            paths += 1
        corner_line = CORNER.match(line)
        if corner_line and corner_line.group(1) != corner:
            raise FigureError(f"{what}: path from corner {corner_line.group(1)}")
        type_line = PATH_TYPE.match(line)
        if type_line and type_line.group(1) != delay:
            raise FigureError(f"{what}: {type_line.group(1)} path where {delay} is due")
        slack_line = SLACK.match(line)
        if slack_line:
            slacks.append(number(slack_line.group(1), what))
    if not slacks:
        raise FigureError(f"{what}: no slack found")
    if len(slacks) != paths:
        raise FigureError(f"{what}: {paths} paths but {len(slacks)} slacks")
    return min(slacks)


def total_power_mw(text):
    lines = text.splitlines()
    if not any("(Watts)" in line for line in lines):
        raise FigureError("power: the report is not in watts")
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FigureError(f"power: {len(totals)} total rows")
    fields = totals[0].split()
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise FigureError(f"power: garbled total row '{totals[0].strip()}'")
    return number(fields[4], "power") * 1e3


def areas(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("die_um2", "core_um2"):
            found[fields[0]] = number(fields[1], fields[0])
    for name in ("die_um2", "core_um2"):
        if found.get(name, 0.0) <= 0.0:
            raise FigureError(f"area: {name} missing or not positive")
    return found["die_um2"], found["core_um2"]


def route_violations(metrics):
    counts = {}
    for name in ("detailedroute__route__drc_errors",
                 "detailedroute__antenna__violating__nets"):
        value = metrics.get(name)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FigureError(f"route: {name} is {value!r}")
        counts[name] = value
    return (counts["detailedroute__route__drc_errors"],
            counts["detailedroute__antenna__violating__nets"])


def check_derate(sdc):
    # Accept only the bare form, which covers cells and nets, clock and data
    for side, factor in DERATE.items():
        pattern = re.compile(rf"^set_timing_derate -{side} ({NUMBER})\s*$", re.M)
        values = [float(value) for value in pattern.findall(sdc)]
        if len(values) != 1 or abs(values[0] - factor) > 1e-6:
            raise FigureError(f"derate: {side} is {values}, expected {factor}")


def figures(report, metrics, sdc):
    check_derate(sdc)
    found = sections(report)
    result = {}

    # Slack at each corner
    for check in ("setup", "hold"):
        for corner in CORNERS:
            title = f"{check} {corner}"
            result[f"{check}_slack_{corner}_ns"] = worst_slack(
                section(found, title), corner, DELAY[check], title)
        result[f"{check}_slack_ns"] = min(
            result[f"{check}_slack_{corner}_ns"] for corner in CORNERS)

    # Routing
    drc, antenna = route_violations(metrics)
    result["drc_violations"] = drc
    result["antenna_nets"] = antenna
    result["violations"] = drc + antenna

    # Area and power
    result["area_um2"], result["core_area_um2"] = areas(section(found, "area"))
    result["power_mw"] = total_power_mw(section(found, "power slow"))
    return result


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def main(arguments):
    if len(arguments) != 3:
        print("usage: figures.py FIGURES_RPT ROUTE_JSON FINAL_SDC", file=sys.stderr)
        return 2
    report_path, metrics_path, sdc_path = arguments
    try:
        try:
            metrics = json.loads(read(metrics_path))
        except json.JSONDecodeError as error:
            raise FigureError(f"{metrics_path}: {error}") from error
        if not isinstance(metrics, dict):
            raise FigureError(f"{metrics_path}: not a table of metrics")
        result = figures(read(report_path), metrics, read(sdc_path))
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name == "power_mw":
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
