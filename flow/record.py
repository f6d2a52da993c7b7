"""Figures of one stock-flow run on the logic, from its reports and from OpenSTA at each corner."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


class RecordError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return path.read_text()


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise RecordError(f"expected one {what}, found {len(found)}")
    return found[0]


def sta_figures(text, corner):
    """Slack in ns, cell count and the worst setup and hold paths from flow/report.tcl at one corner."""
    if one(r"^corner (\S+)$", text, "corner line") != corner:
        raise RecordError(f"the timing report is not of the {corner} corner")
    figures = {
        "cells": int(one(rf"^cells {corner} (\d+)$", text, "cell count")),
        "setup_slack_ns": float(one(rf"^setup_slack_ns {corner} (-?\d+\.\d+)$", text, "setup slack")),
        "hold_slack_ns": float(one(rf"^hold_slack_ns {corner} (-?\d+\.\d+)$", text, "hold slack")),
    }
    for kind in ("setup", "hold"):
        start, end, slack = one(rf"^worst_{kind}_path {corner} (\S+) (\S+) (-?\d+\.\d+)$", text, f"worst {kind} path")
        figures[f"worst_{kind}"] = (start, end, float(slack))
    return figures


def flow_power(text):
    """{corner: total power in mW} from the final report's report_power section."""
    section = text.split("finish report_power", 1)
    if len(section) != 2:
        raise RecordError("the final report has no report_power section")
    power = {}
    for corner, total in re.findall(r"^Corner: (\S+)\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section[1], re.M):
        power.setdefault(corner, float(total) * 1e3)
    if sorted(power) != sorted(CORNERS):
        raise RecordError(f"the final report gives power at {sorted(power)}, not at both corners")
    return power


def metric(metrics, key):
    if key not in metrics:
        raise RecordError(f"the flow's metrics have no {key}")
    return metrics[key]


def cpu_seconds(text):
    user = float(one(r"^\s*User time \(seconds\): (\S+)$", text, "user time"))
    system = float(one(r"^\s*System time \(seconds\): (\S+)$", text, "system time"))
    if one(r"^exit (\d+)$", text, "exit line") != "0":
        raise RecordError("the flow did not exit with 0")
    return user + system


def record(work, logs, reports, command, date):
    work, logs, reports = Path(work), Path(logs), Path(reports)
    timing = {corner: sta_figures(read(work / f"sta_{corner}.log"), corner) for corner in CORNERS}
    if timing["slow"]["cells"] != timing["fast"]["cells"]:
        raise RecordError("the two corners read netlists of different size")
    try:
        final = json.loads(read(logs / "6_report.json"))
        route = json.loads(read(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise RecordError(f"a metrics file does not parse: {error}") from None
    power = flow_power(read(reports / "6_finish.rpt"))

    figures = {
        "setup_slack_ns": min(timing[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(timing[corner]["hold_slack_ns"] for corner in CORNERS),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = timing[corner]["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = timing[corner]["hold_slack_ns"]
    figures["cells"] = timing["slow"]["cells"]
    figures["instances"] = int(metric(final, "finish__design__instance__count"))
    figures["core_area_um2"] = round(float(metric(final, "finish__design__core__area")), 1)
    figures["cell_area_um2"] = round(float(metric(final, "finish__design__instance__area")), 1)
    figures["route_violations"] = int(metric(route, "detailedroute__route__drc_errors"))
    for corner in CORNERS:
        figures[f"power_{corner}_mw"] = round(power[corner], 3)
    figures["cpu_s"] = round(cpu_seconds(read(work / "run.log")), 1)

    lines = [f"# {command} (stock ASAP7 OpenROAD flow on pll_ctrl with mash3, {date})",
             "flow: " + ", ".join(f"{name}={value}" for name, value in figures.items())]
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            start, end, slack = timing[corner][f"worst_{kind}"]
            lines.append(f"worst {kind} path at {corner}: {start} to {end}, {slack:.1f} ps")
    return "\n".join(lines) + "\n", figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the run's folder, holding run.log and sta_CORNER.log")
    parser.add_argument("logs", type=Path, help="the flow's log folder")
    parser.add_argument("reports", type=Path, help="the flow's report folder")
    parser.add_argument("--command", required=True)
    parser.add_argument("--date", required=True)
    arguments = parser.parse_args()
    text, figures = record(arguments.work, arguments.logs, arguments.reports, arguments.command, arguments.date)
    print(text, end="")
    if figures["setup_slack_ns"] < 0 or figures["hold_slack_ns"] < 0 or figures["route_violations"] > 0:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except RecordError as failure:
        print(f"flow record failed: {failure}", file=sys.stderr)
        sys.exit(1)
