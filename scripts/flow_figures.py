#!/usr/bin/env python3
"""Figures of the sequencer's ORFS run, read from the flow's own reports.

    python3 scripts/flow_figures.py WORK_HOME

prints `name = value` lines: setup_slack_ns and hold_slack_ns (OpenSTA's worst over the slow and fast
corners that the flow loads, from the final report's metrics), violations (the detailed router's DRC
markers plus the nets that the routing stage's antenna check flags), cells, flops and area_um2. A report that is missing
or unreadable ends the script with a message on stderr and a non-zero exit.
"""
import json
import os
import re
import sys

DESIGN = "gempix_seq"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class FigureError(Exception):
    """A figure could not be read from the flow's reports."""


def stage_dir(work, kind):
    return os.path.join(work, kind, PLATFORM, DESIGN, "base")


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as err:
        raise FigureError(f"cannot read {path}: {err}")


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as err:
        raise FigureError(f"{path}: not JSON: {err}")


def metric(metrics, key, path):
    if key not in metrics:
        raise FigureError(f"{path}: no metric {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)):
        raise FigureError(f"{path}: metric {key} is not a number: {value!r}")
    return float(value)


def drc_markers(text):
    """Violations listed in the detailed router's DRC report (one 'violation type:' line each)."""
    return sum(1 for line in text.splitlines() if line.strip().lower().startswith("violation type"))


def antenna_nets(text):
    """Nets that the last antenna check of the routing stage flags ('[INFO ANT-0002] Found N net violations.')."""
    found = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    if not found:
        raise FigureError("routing log: no 'ANT-0002 Found N net violations' line")
    return int(found[-1])


def corners_reported(text):
    """Corners named by the final report's path reports."""
    return set(re.findall(r"^Corner:\s*(\S+)", text, re.MULTILINE))


def figures(work):
    logs, reports, results = (stage_dir(work, k) for k in ("logs", "reports", "results"))
    report_json = os.path.join(logs, "6_report.json")
    final = read_metrics(report_json)

    # both corners timed, with the derate the flow read
    finish_rpt = os.path.join(reports, "6_finish.rpt")
    seen = corners_reported(read_text(finish_rpt))
    missing = [c for c in CORNERS if c not in seen]
    if missing:
        raise FigureError(f"{finish_rpt}: no path reported at corner(s) {', '.join(missing)}")
    final_sdc = os.path.join(results, "6_final.sdc")
    sdc = read_text(final_sdc)
    for line in DERATES:
        if line not in sdc:
            raise FigureError(f"{final_sdc}: no '{line}'")

    fig = {}
    fig["setup_slack_ns"] = metric(final, "finish__timing__setup__ws", report_json)
    fig["hold_slack_ns"] = metric(final, "finish__timing__hold__ws", report_json)

    # the router's report, which it writes empty when clean, against its own count
    drc = drc_markers(read_text(os.path.join(reports, "5_route_drc.rpt")))
    route_json = os.path.join(logs, "5_2_route.json")
    counted = int(metric(read_metrics(route_json), "detailedroute__route__drc_errors", route_json))
    if counted != drc:
        raise FigureError(f"the DRC report lists {drc} violations, the router counted {counted}")
    antenna = antenna_nets(read_text(os.path.join(logs, "5_2_route.log")))
    fig["drc_markers"] = drc
    fig["antenna_nets"] = antenna
    fig["violations"] = drc + antenna

    fig["cells"] = int(metric(final, "finish__design__instance__count__stdcell", report_json))
    fig["flops"] = int(metric(final, "finish__design__instance__count__class:sequential_cell", report_json))
    fig["area_um2"] = metric(final, "finish__design__instance__area__stdcell", report_json)
    fig["core_area_um2"] = metric(final, "finish__design__core__area", report_json)
    return fig


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        fig = figures(argv[1])
    except FigureError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
