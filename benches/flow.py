#!/usr/bin/env python3
import json
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_WORK = ROOT / "build" / "flow"
STEM = Path("ihp-sg13g2") / "mbak_cal" / "base"
REPORTS = FLOW_WORK / "reports" / STEM
LOGS = FLOW_WORK / "logs" / STEM
MAKE_LOG = FLOW_WORK / "bench_make.log"
CORNERS = ["slow", "fast"]

# The rules that the kit's minimal deck runs only under its densityRules switch. They judge global
# density and fill coverage, which are met on the filled chip, not on a block of 98 um, so their
# markers are printed apart and not counted as violations.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d", "LBE.i",
}


class ReportError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def build():
    # The same flow run that the standby bench simulates, with its DRC and both timing sessions.
    # Its output goes to a log, so that no line of it can read as a figure.
    MAKE_LOG.parent.mkdir(parents=True, exist_ok=True)
    with open(MAKE_LOG, "w") as log:
        result = subprocess.run(
            ["make", "--no-print-directory", "flow-netlist", "flow-drc", "flow-timing"],
            cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ReportError(f"make exited with {result.returncode}, see {MAKE_LOG}")


def route_metrics():
    path = LOGS / "5_2_route.json"
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}")
    figures = {}
    for key in ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        figures[key] = value
    return figures


def route_violations(metrics):
    # The detailed router's final report, three lines to a marker. Its count must agree with the
    # router's metric.
    path = REPORTS / "5_route_drc.rpt"
    markers = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        words = line.strip()
        if not words:
            continue
        if words.startswith("violation type:"):
            markers += 1
        elif not (words.startswith("srcs:") or words.startswith("bbox = ")):
            raise ReportError(f"{path}:{number}: unexpected line: {words}")
    logged = metrics["detailedroute__route__drc_errors"]
    if markers != logged:
        raise ReportError(f"{path} lists {markers} markers, the router's metric {logged}")
    return markers


def antenna_violations(metrics):
    # check_antennas after detailed routing. Its report is empty exactly when no net violates.
    path = REPORTS / "drt_antennas.log"
    nets = metrics["detailedroute__antenna__violating__nets"]
    empty = not read(path).strip()
    if empty != (nets == 0):
        raise ReportError(f"{path} does not agree with the {nets} violating nets of the metric")
    return nets


def drc_violations():
    # The flow's KLayout run of the kit's minimal deck on 6_final.gds. Every marker is one item.
    path = REPORTS / "6_drc.lyrdb"
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items")
    rules = []
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise ReportError(f"{path}: an item without a rule")
        rules.append(category.strip("'"))
    logged = re.findall(r"^Number of DRC errors: (\d+)$", read(LOGS / "6_drc.log"), re.M)
    if len(logged) != 1 or int(logged[0]) != len(rules):
        raise ReportError(f"{path} holds {len(rules)} markers, 6_drc.log does not agree")
    density = sum(rule in DENSITY_RULES for rule in rules)
    return len(rules) - density, density


def slack(corner):
    path = LOGS / f"timing_{corner}.log"
    found = re.findall(r"^timing (\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)$", read(path), re.M)
    if len(found) != 1 or found[0][0] != corner:
        raise ReportError(f"{path}: no slack line for the {corner} corner")
    return float(found[0][1]), float(found[0][2])


def main():
    try:
        build()
        metrics = route_metrics()
        route = route_violations(metrics)
        antenna = antenna_violations(metrics)
        drc, density = drc_violations()
        slacks = {corner: slack(corner) for corner in CORNERS}
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"drc_violations = {drc}")
    print(f"density_markers = {density}")
    print(f"violations = {route + antenna + drc}")
    print(f"setup_slack_ns = {min(slacks[corner][0] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner][1] for corner in CORNERS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
