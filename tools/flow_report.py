#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py    figures from the calibrator's final flow report
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

REPORT_NAME = "6_figures.rpt"
CORNERS = ("slow", "fast")
PHYSICAL_CELLS = ("Fill cell", "Tap cell")

RULE = re.compile(r"^(=+|-+)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_ROW = re.compile(rf"^(\S.*?)\s+({NUMBER})$")
POWER_ROW = re.compile(rf"^(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
POWER_SHARE = re.compile(rf"^({NUMBER}%\s*)+$")
POWER_HEADER = (
    re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$"),
    re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$"),
)
DRC_LINE = re.compile(r"^drc violations (\d+)$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.$")
ANTENNA_OTHER = re.compile(r"^\[(INFO|WARNING) ANT-\d+\] ")
CELL_HEADER = re.compile(r"^Cell type report:\s+Count\s+Area$")
CELL_ROW = re.compile(rf"^(\S.*?)\s+(\d+)\s+({NUMBER})$")
CORE_LINE = re.compile(rf"^core area ({NUMBER}) um\^2$")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------

def sections(text):
    """Split the report into {title: [lines]} at each ruled title."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if set(lines[index].strip()) == {"="} and index + 2 < len(lines) \
                and set(lines[index + 2].strip()) == {"-"}:
            title = lines[index + 1].strip()
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            body = []
            index += 3
            while index < len(lines) and set(lines[index].strip()) != {"="}:
                if lines[index].strip():
                    body.append(lines[index].strip())
                index += 1
            found[title] = body
        elif lines[index].strip():
            raise ReportError(f"line outside any section: '{lines[index].strip()}'")
        else:
            index += 1
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"section '{title}' is missing")
    if not found[title]:
        raise ReportError(f"section '{title}' is empty")
    return found[title]


def garbled(title, line):
    return ReportError(f"unreadable line in '{title}': '{line}'")


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def worst_slack(found, title):
    values = []
    for line in section(found, title):
        if RULE.match(line) or re.match(r"^Group\s+Slack$", line):
            continue
        match = SLACK_ROW.match(line)
        if not match:
            raise garbled(title, line)
        values.append(float(match.group(2)))
    if not values:
        raise ReportError(f"section '{title}' holds no slack")
    return min(values)


def total_power(found, title):
    total = None
    for line in section(found, title):
        if RULE.match(line) or POWER_SHARE.match(line) or any(header.match(line) for header in POWER_HEADER):
            continue
        match = POWER_ROW.match(line)
        if not match:
            raise garbled(title, line)
        if match.group(1) == "Total":
            total = float(match.group(5))
    if total is None:
        raise ReportError(f"section '{title}' has no Total row")
    return total


def drc_count(found, title):
    lines = section(found, title)
    match = DRC_LINE.match(lines[0]) if len(lines) == 1 else None
    if not match:
        raise garbled(title, lines[-1])
    return int(match.group(1))


def antenna_count(found, title):
    counts = {}
    for line in section(found, title):
        match = ANTENNA_COUNT.match(line)
        if match:
            counts[match.group(3)] = int(match.group(2))
        elif not ANTENNA_OTHER.match(line):
            raise garbled(title, line)
    if "net" not in counts:
        raise ReportError(f"section '{title}' has no count of net violations")
    return counts["net"]


def cell_usage(found, title):
    count = 0
    area = 0.0
    total = None
    lines = section(found, title)
    if not CELL_HEADER.match(lines[0]):
        raise garbled(title, lines[0])
    rows = 0
    listed = 0
    for line in lines[1:]:
        match = CELL_ROW.match(line)
        if not match:
            raise garbled(title, line)
        name, cells, cell_area = match.group(1), int(match.group(2)), float(match.group(3))
        if name == "Total":
            total = cells
            continue
        listed += cells
        if name not in PHYSICAL_CELLS:
            count += cells
            area += cell_area
            rows += 1
    if total is None or not rows:
        raise ReportError(f"section '{title}' has no Total row or no logic cells")
    if listed != total:
        raise ReportError(f"section '{title}' lists {listed} cells against a total of {total}")
    return count, area


def core_area(found, title):
    lines = section(found, title)
    match = CORE_LINE.match(lines[0]) if len(lines) == 1 else None
    if not match:
        raise garbled(title, lines[-1])
    return float(match.group(1))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(report):
    if not report.is_file():
        raise ReportError(f"{report} is missing")
    found = sections(report.read_text())

    setup = {corner: worst_slack(found, f"finish {corner} setup slack") for corner in CORNERS}
    hold = {corner: worst_slack(found, f"finish {corner} hold slack") for corner in CORNERS}
    power = {corner: total_power(found, f"finish {corner} report_power") for corner in CORNERS}
    drc = drc_count(found, "finish detailed route markers")
    antennas = antenna_count(found, "finish check_antennas")
    cells, cell_area = cell_usage(found, "finish report_cell_usage")
    core = core_area(found, "finish core area")

    values = [("setup_slack_ns", min(setup.values()), 4), ("hold_slack_ns", min(hold.values()), 4)]
    values += [(f"setup_slack_{corner}_ns", setup[corner], 4) for corner in CORNERS]
    values += [(f"hold_slack_{corner}_ns", hold[corner], 4) for corner in CORNERS]
    values += [
        ("violations", drc + antennas, 0),
        ("drc_violations", drc, 0),
        ("antenna_violations", antennas, 0),
        ("cell_count", cells, 0),
        ("cell_area_um2", cell_area, 2),
        ("core_area_um2", core, 2),
    ]
    values += [(f"power_{corner}_uw", power[corner] * 1e6, 2) for corner in CORNERS]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the calibrator's flow figures.")
    parser.add_argument("reports", type=Path, help="the flow's reports folder, or the report itself")
    arguments = parser.parse_args(argv)
    report = arguments.reports
    if report.is_dir():
        report = report / REPORT_NAME

    try:
        values = figures(report)
    except (ReportError, OSError, UnicodeDecodeError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value, digits in values:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
