"""Reads the controller's slack and routing figures from an OpenROAD-flow-scripts run."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCK = "tck"
RUN = Path("sky130hd") / "offset_search" / "base"
# the corner report prints four decimals
ROUNDING_NS = 1e-3

HEADER = re.compile(r"corner (\S+) (\S+)")
GROUP = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")


class ReportError(Exception):
    pass


def read_corner_slack(text, corners=CORNERS, clock=CLOCK):
    """Worst slack of every path group, for each corner and check, from flow/corner_slack.tcl's report."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line or set(line) == {"-"} or line.split() == ["Group", "Slack"]:
            continue
        header = HEADER.fullmatch(line)
        if header:
            current = (header[1], header[2])
            if current in sections:
                raise ReportError(f"corner {current[0]} {current[1]} reported twice")
            sections[current] = {}
            continue
        group = GROUP.fullmatch(line)
        if not group or current is None:
            raise ReportError(f"unread line in the corner report: {line}")
        sections[current][group[1]] = float(group[2])

    worst = {}
    for corner in corners:
        for check in CHECKS:
            groups = sections.get((corner, check))
            if not groups:
                raise ReportError(f"no {check} slack for corner {corner}")
            if clock not in groups:
                raise ReportError(f"no {check} slack of clock {clock} for corner {corner}")
            worst[corner, check] = min(groups.values())
    extra = set(sections) - set(worst)
    if extra:
        raise ReportError(f"unexpected sections: {sorted(extra)}")
    return worst


def read_metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"metric {key} is not a number: {value!r}")
    return value


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def route_violations(route_metrics, drc_report):
    """Violations left by the detailed router, from its metric and its report, which must agree."""
    count = read_metric(route_metrics, "detailedroute__route__drc_errors")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type"))
    if count != int(count) or count != listed:
        raise ReportError(f"the router's metric gives {count} violations and its report lists {listed}")
    return int(count)


def figures(work):
    """All figures of the run in the folder WORK_HOME, in print order."""
    reports = Path(work) / "reports" / RUN
    logs = Path(work) / "logs" / RUN
    worst = read_corner_slack(read_text(reports / "6_corner_slack.rpt"))
    finish = read_json(logs / "6_report.json")
    route = read_json(logs / "5_2_route.json")

    setup = min(worst[corner, "setup"] for corner in CORNERS)
    hold = min(worst[corner, "hold"] for corner in CORNERS)
    # the stock metric is the worst of every corner, so it must agree with the report
    for check, value in (("setup", setup), ("hold", hold)):
        metric = read_metric(finish, f"finish__timing__{check}__ws")
        if abs(metric - value) > ROUNDING_NS:
            raise ReportError(f"{check} slack {value} ns in the corner report, {metric} ns in the metrics")

    found = [("setup_slack_ns", setup), ("hold_slack_ns", hold),
             ("route_violations", route_violations(route, read_text(reports / "5_route_drc.rpt")))]
    for corner in CORNERS:
        for check in CHECKS:
            found.append((f"{check}_slack_{corner}_ns", worst[corner, check]))
    found += [("cells", read_metric(finish, "finish__design__instance__count__stdcell")),
              ("cell_area_um2", read_metric(finish, "finish__design__instance__area__stdcell")),
              ("die_area_um2", read_metric(finish, "finish__design__die__area"))]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    args = parser.parse_args()
    try:
        found = figures(args.work)
    except ReportError as error:
        sys.exit(f"flow_reports: {error}")
    for name, value in found:
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
