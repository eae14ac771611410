"""Figures of an OpenROAD-flow-scripts run, read from the flow's own reports and logs.

    python3 flow/flow_report.py WORK [--design adc_ctrl] [--platform ihp-sg13g2] [--corners slow fast]

WORK is the flow's WORK_HOME. Prints, one a line:

    route_violations = N     detailed-route DRC violations (the DRC report and the router's last count)
    setup_slack_ns = X       worst setup slack over the corners (ns)
    hold_slack_ns = X        worst hold slack over the corners (ns)

The slacks come from reports/.../6_corner_slack.rpt, which flow/corner_slack.tcl writes after the final
extraction (one 'report_checks -format slack_only' for each corner and check), and must agree with the
flow's own worst slacks in logs/.../6_report.json. Anything missing or unreadable is named on stderr,
and the exit status is 1.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_LOG = "5_2_route.log"
DRC_REPORT = "5_route_drc.rpt"
CORNER_REPORT = "6_corner_slack.rpt"
METRICS = "6_report.json"
NETLIST = "6_final.v"

# The router's count after each of its passes; the last one is the count of the final layout
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
# One entry of detailed_route's -output_drc report
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
# Section heads written by corner_slack.tcl
SECTION = re.compile(r"^corner (\S+) (setup|hold): report_checks .*$", re.M)
# A row of OpenSTA's slack_only format: a path group (may hold spaces) and its worst slack
GROUP_ROW = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
METRIC_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
# slack_only rows are rounded to the digits asked for; the metrics are not
AGREEMENT_NS = 0.001


class ReportError(Exception):
    """A report is missing, or lacks the section or number that it should hold."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def route_violations(route_log, drc_report):
    """Detailed-route violations: the larger of the router's last count and the DRC report's entries."""
    counts = VIOLATIONS.findall(_read(route_log))
    if not counts:
        raise ReportError(f"no detailed-route violation count (DRT-0199) in {route_log}")
    entries = len(DRC_ENTRY.findall(_read(drc_report)))
    return max(int(counts[-1]), entries)


def _group_slacks(body, where):
    """Worst slack of each path group in one slack_only section."""
    lines = body.splitlines()
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == ["Group", "Slack"]]
    if not heads:
        raise ReportError(f"no 'Group Slack' table in {where}")
    slacks = {}
    for head in heads:
        rows = lines[head + 1:]
        if not rows or not rows[0].startswith("---"):
            raise ReportError(f"unreadable slack table in {where}")
        for line in rows[1:]:
            if not line.strip():
                break
            match = GROUP_ROW.match(line)
            if not match:
                raise ReportError(f"unreadable slack row {line.strip()!r} in {where}")
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ReportError(f"slack {match.group(2)} is not a number in {where}")
            slacks[match.group(1)] = min(value, slacks.get(match.group(1), value))
    if not slacks:
        raise ReportError(f"no path group in {where}")
    return slacks


def corner_slacks(corner_report, corners=("slow", "fast")):
    """{check: {corner: worst slack in ns}} for check in setup and hold."""
    text = _read(corner_report)
    heads = list(SECTION.finditer(text))
    found = {"setup": {}, "hold": {}}
    for index, head in enumerate(heads):
        end = heads[index + 1].start() if index + 1 < len(heads) else len(text)
        corner, check = head.group(1), head.group(2)
        where = f"{corner_report} ({check} at {corner})"
        found[check][corner] = min(_group_slacks(text[head.end():end], where).values())
    for check in ("setup", "hold"):
        for corner in corners:
            if corner not in found[check]:
                raise ReportError(f"no {check} section for corner {corner} in {corner_report}")
    return {check: {corner: found[check][corner] for corner in corners} for check in found}


def flow_metrics(metrics_json):
    """The flow's own worst setup and hold slack over every corner, from the final report's metrics."""
    try:
        metrics = json.loads(_read(metrics_json))
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable JSON in {metrics_json}: {error}") from None
    found = {}
    for check, key in METRIC_KEYS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ReportError(f"no number under {key} in {metrics_json}")
        found[check] = float(value)
    return found


def figures(log_dir, reports_dir, corners=("slow", "fast")):
    """{'route_violations': N, 'setup_slack_ns': X, 'hold_slack_ns': X} from one run's folders."""
    log_dir, reports_dir = Path(log_dir), Path(reports_dir)
    violations = route_violations(log_dir / ROUTE_LOG, reports_dir / DRC_REPORT)
    slacks = corner_slacks(reports_dir / CORNER_REPORT, corners)
    metrics = flow_metrics(log_dir / METRICS)
    result = {"route_violations": violations}
    for check in ("setup", "hold"):
        worst = min(slacks[check].values())
        if abs(worst - metrics[check]) > AGREEMENT_NS:
            raise ReportError(
                f"worst {check} slack {worst:.4f} ns over {', '.join(corners)} in {reports_dir / CORNER_REPORT} "
                f"disagrees with {METRIC_KEYS[check]} = {metrics[check]:.4f} ns in {log_dir / METRICS}")
        result[f"{check}_slack_ns"] = worst
    return result


def require_cells(netlist, cells):
    """Fail unless each named cell is instantiated in the netlist."""
    text = _read(netlist)
    for cell in cells:
        if not re.search(rf"^\s*{re.escape(cell)}\s", text, re.M):
            raise ReportError(f"no {cell} in {netlist}")


def format_figures(result):
    return "\n".join([
        f"route_violations = {result['route_violations']}",
        f"setup_slack_ns = {result['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {result['hold_slack_ns']:.4f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--design", default="adc_ctrl", help="DESIGN_NICKNAME")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--variant", default="base", help="FLOW_VARIANT")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    parser.add_argument("--require-cell", action="append", default=[], metavar="CELL",
                        help="fail unless the final netlist instantiates CELL")
    args = parser.parse_args(argv)
    tail = Path(args.platform) / args.design / args.variant
    work = Path(args.work)
    try:
        result = figures(work / "logs" / tail, work / "reports" / tail, tuple(args.corners))
        if args.require_cell:
            require_cells(work / "results" / tail / NETLIST, args.require_cell)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(format_figures(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
