# ------------------------------------------------------------------
# figures.py  flow reports read into sign-off figures
# ------------------------------------------------------------------
import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PHYSICAL_CLASSES = ("fill_cell", "tap_cell", "endcap_cell")

# OpenSTA gives an infinite worst slack where no path is constrained.
SLACK_LIMIT_S = 1e-6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error.msg}") from None


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------
def read_slack(path):
    """Worst slack in ns for each (corner, check)."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unread line: {line.strip()}")
        try:
            seconds = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {fields[2]}") from None
        if not math.isfinite(seconds) or abs(seconds) >= SLACK_LIMIT_S:
            raise ReportError(f"{path}:{number}: no constrained path ({fields[2]} s)")
        key = (fields[0], fields[1])
        if key in slack:
            raise ReportError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slack[key] = seconds * 1e9
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------
def count_drc(path):
    text = read_text(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise ReportError(f"{path}: no violation entries in a report that is not empty")
    return count


def read_route(route_json, drc_report):
    """Violations left by the detailed router."""
    metrics = read_json(route_json)
    errors = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(errors, int) or errors < 0:
        raise ReportError(f"{route_json}: no detailed-route violation count")
    listed = count_drc(drc_report)
    if listed != errors:
        raise ReportError(f"{drc_report} lists {listed} violations, the router counted {errors}")
    return errors


# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------
def read_design(path):
    """Area in um2 and count of the logic's cells, less fill and tap cells."""
    metrics = read_json(path)
    prefix = "finish__design__instance__"
    area = 0.0
    count = 0
    classes = 0
    for key, value in metrics.items():
        if not key.startswith(prefix + "count__class:"):
            continue
        name = key.split(":", 1)[1]
        area_key = prefix + "area__class:" + name
        if area_key not in metrics:
            raise ReportError(f"{path}: class {name} has a count and no area")
        if not isinstance(value, int) or not isinstance(metrics[area_key], (int, float)):
            raise ReportError(f"{path}: class {name} is not numeric")
        classes += 1
        if name in PHYSICAL_CLASSES:
            continue
        count += value
        area += metrics[area_key]
    if classes == 0 or count == 0:
        raise ReportError(f"{path}: no cell classes in the final report")
    return area, count


# ------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------
def read_times(path):
    """User plus system seconds of the shell's children, from bash's times."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 2:
        raise ReportError(f"{path}: expected the two lines of bash's times")
    fields = lines[1].split()
    if len(fields) != 2:
        raise ReportError(f"{path}: expected user and system time")
    total = 0.0
    for field in fields:
        match = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", field)
        if not match:
            raise ReportError(f"{path}: unread time {field}")
        total += int(match.group(1)) * 60 + float(match.group(2))
    return total


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def figures(args):
    slack = read_slack(args.slack)
    area, count = read_design(args.design)
    rows = [("setup_slack_ns", f"{worst(slack, 'setup'):.4f}"),
            ("hold_slack_ns", f"{worst(slack, 'hold'):.4f}")]
    for corner in CORNERS:
        for check in CHECKS:
            rows.append((f"{check}_slack_{corner}_ns", f"{slack[(corner, check)]:.4f}"))
    rows += [("route_violations", str(read_route(args.route, args.drc))),
             ("area_um2", f"{area:.2f}"),
             ("cell_count", str(count)),
             ("cpu_s", f"{read_times(args.times):.0f}")]
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="sign-off figures from the flow's reports")
    parser.add_argument("--slack", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--times", required=True)
    args = parser.parse_args(argv)
    try:
        rows = figures(args)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
