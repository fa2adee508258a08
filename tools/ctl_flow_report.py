"""Figures of the sleep controller's routed layout from the stock flow's reports and our corner STA."""

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# fill, tap and decap cells are not counted as the controller's cells
PHYSICAL_ONLY = re.compile(r"^sky130_(fd|ef)_sc_hd__(fill|decap|tapvpwrvgnd)_\d+$")

# OpenSTA's worst slack with nothing timed
NO_PATH_NS = 1e20


class ReportError(Exception):
    pass


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what}: {path} is missing")
    return path.read_text(errors="replace")


def route_drc(report_path, log_path):
    """Detailed-route DRC violations: the report's entries, which the router's last count must match."""
    report = read_text(report_path, "route DRC report")
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if entries == 0 and report.strip():
        raise ReportError(f"route DRC report: {report_path} has text but no violation entry")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", read_text(log_path, "route log"))
    if not counts:
        raise ReportError(f"route log: {log_path} has no violation count of the detailed router")
    if int(counts[-1]) != entries:
        raise ReportError(f"route DRC: the report lists {entries} violations, the router's log {counts[-1]}")
    return entries


def klayout_drc(path):
    """Items of the flow's KLayout DRC report database (make drc)."""
    try:
        root = ElementTree.fromstring(read_text(path, "KLayout DRC report"))
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout DRC report: {path} is not XML ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"KLayout DRC report: {path} is not a report database")
    return len(items.findall("item"))


def number(text, name, source):
    found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{source}: expected one '{name}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{source}: '{name}' is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise ReportError(f"{source}: '{name}' is {found[0]}")
    return value


def corner_timing(path, liberty):
    """Worst setup and hold slack (ns) of one corner's STA log, read with the named Liberty alone."""
    text = read_text(path, "corner STA log")
    source = Path(path).name
    loaded = re.findall(r"^corner_liberty (\S+)$", text, re.MULTILINE)
    if loaded != [liberty]:
        raise ReportError(f"{source}: read with {loaded or 'no Liberty'}, expected {liberty}")

    drivers = re.findall(r"^driver (\S+) loads (\d+) annotated (\d)$", text, re.MULTILINE)
    if not drivers:
        raise ReportError(f"{source}: no net drivers listed, so the parasitics are unchecked")
    bare = [name for name, loads, annotated in drivers if int(loads) > 0 and annotated != "1"]
    if bare:
        raise ReportError(f"{source}: nets without parasitics, driven by {', '.join(bare)}")

    slacks = {}
    for check in ("setup", "hold"):
        slack = number(text, f"{check}_slack_ns", source)
        if abs(slack) >= NO_PATH_NS:
            raise ReportError(f"{source}: no {check} path is timed")
        slacks[check] = slack
    return slacks


def layout(path):
    """Antenna violations, counted cells and core area (um2) from the slow corner's session."""
    text = read_text(path, "corner STA log")
    source = Path(path).name
    antenna = number(text, "antenna_nets", source)
    if antenna < 0 or antenna != int(antenna):
        raise ReportError(f"{source}: antenna count {antenna} is not a count")

    corners = re.findall(r"^core_um (\S+) (\S+) (\S+) (\S+)$", text, re.MULTILINE)
    if len(corners) != 1:
        raise ReportError(f"{source}: expected one core outline, found {len(corners)}")
    try:
        left, bottom, right, top = (float(value) for value in corners[0])
    except ValueError:
        raise ReportError(f"{source}: core outline is not numeric: {corners[0]}") from None
    if not (right > left and top > bottom):
        raise ReportError(f"{source}: empty core outline {corners[0]}")
    area = (right - left) * (top - bottom)

    masters = re.findall(r"^master (\S+) (\d+)$", text, re.MULTILINE)
    cells = sum(int(count) for name, count in masters if not PHYSICAL_ONLY.match(name))
    if cells == 0:
        raise ReportError(f"{source}: no standard cell listed")
    return {"antenna_nets": int(antenna), "cells": cells, "area_um2": area}


def figures(args):
    slow = corner_timing(args.slow, args.slow_liberty)
    fast = corner_timing(args.fast, args.fast_liberty)
    placed = layout(args.slow)
    drc_route = route_drc(args.route_drc, args.route_log)
    drc_klayout = klayout_drc(args.klayout_drc)
    return {
        "violations": drc_route + placed["antenna_nets"] + drc_klayout,
        "slack_slow_ns": min(slow.values()),
        "slack_fast_ns": min(fast.values()),
        "cells": placed["cells"],
        "area_um2": placed["area_um2"],
        "route_drc": drc_route,
        "antenna_nets": placed["antenna_nets"],
        "klayout_drc": drc_klayout,
        "setup_slow_ns": slow["setup"],
        "hold_slow_ns": slow["hold"],
        "setup_fast_ns": fast["setup"],
        "hold_fast_ns": fast["hold"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-drc", required=True, help="the flow's 5_route_drc.rpt")
    parser.add_argument("--route-log", required=True, help="the flow's 5_2_route.log")
    parser.add_argument("--klayout-drc", required=True, help="the flow's 6_drc.lyrdb")
    parser.add_argument("--slow", required=True, help="corner_sta.tcl's log at the slow corner, with the layout figures")
    parser.add_argument("--fast", required=True, help="corner_sta.tcl's log at the fast corner")
    parser.add_argument("--slow-liberty", required=True, help="file name of the slow Liberty")
    parser.add_argument("--fast-liberty", required=True, help="file name of the fast Liberty")
    args = parser.parse_args(argv)

    try:
        result = figures(args)
    except ReportError as error:
        print(f"ctl_flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
