"""Figures of the OpenROAD flow of the logic."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

ROUTE_LOG = "5_2_route.log"
ROUTE_DRC = "5_route_drc.rpt"

# Slack beyond this means that no path was constrained, as OpenSTA reports 1e30 then
LARGEST_SLACK_NS = 1e4

VIOLATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
VIOLATION_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\S+) library (\S+)\s*$", re.MULTILINE)
WORST_LINE = re.compile(r"^worst (\w+) slack (\S+) ns\s*$", re.MULTILINE)


class FlowReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def router_violations(log_text, drc_text):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    counts = VIOLATION_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the detailed route log holds no violation count")
    if "Design has unrouted nets" in log_text:
        raise FlowReportError("the detailed route log reports unrouted nets")
    count = int(counts[-1])

    # Check that every line of the DRC report belongs to a listed violation
    entries = len(VIOLATION_ENTRY.findall(drc_text))
    if drc_text.strip() and not entries:
        raise FlowReportError("the detailed route DRC report lists no violation type")
    if entries != count:
        raise FlowReportError(f"the detailed route log counts {count} violations but its DRC report lists {entries}")
    return count


def corner_slack(text, corner):
    """Worst setup and hold slack in ns from one corner's report of corner_slack.tcl."""
    headers = CORNER_LINE.findall(text)
    if len(headers) != 1:
        raise FlowReportError(f"the {corner} timing report has {len(headers)} corner lines instead of one")
    if headers[0][0] != corner:
        raise FlowReportError(f"the {corner} timing report was made at the {headers[0][0]} corner")

    slack = {}
    for check, value in WORST_LINE.findall(text):
        if check not in CHECKS:
            raise FlowReportError(f"the {corner} timing report names an unknown check {check}")
        if check in slack:
            raise FlowReportError(f"the {corner} timing report gives the worst {check} slack twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowReportError(f"the {corner} timing report gives the worst {check} slack as {value!r}") from None
        if not math.isfinite(number) or abs(number) > LARGEST_SLACK_NS:
            raise FlowReportError(f"the {corner} timing report has no constrained {check} path ({value})")
        slack[check] = number

    missing = [check for check in CHECKS if check not in slack]
    if missing:
        raise FlowReportError(f"the {corner} timing report lacks the worst {' and '.join(missing)} slack")
    return slack


def figures(reports, logs):
    """All five figures, from a flow's reports and logs folders."""
    reports, logs = Path(reports), Path(logs)
    found = {"router_violations": router_violations(read_text(logs / ROUTE_LOG), read_text(reports / ROUTE_DRC))}
    for corner in CORNERS:
        slack = corner_slack(read_text(reports / f"corner_{corner}.rpt"), corner)
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slack[check]
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: flow_report.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], argv[2])
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    # router_violations is the last count in the detailed router's log (5_2_route.log), checked
    # against its DRC report (5_route_drc.rpt). Each slack comes from corner_slow.rpt or
    # corner_fast.rpt, which flow/corner_slack.tcl writes with that corner's library loaded alone
    # on the final database and its extracted parasitics, derates of the SDC applied.
    print(f"router_violations = {found['router_violations']}")
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {found[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
