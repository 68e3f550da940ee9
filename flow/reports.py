"""Figures of the routed slice logic from the stock flow's reports"""

import argparse
import math
import re
import sys
from pathlib import Path

CHECKS = {"setup": "max", "hold": "min"}
PATH_TYPE = re.compile(r"^\s*Path Type:\s*(\S+)")
CORNER = re.compile(r"^\s*Corner:\s*(\S+)")
SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")
CELL_ROW = re.compile(r"^\s+(\S.*?)\s{2,}(\d+)\s+(\S+)\s*$")
SYNTH_CELLS = re.compile(r"^\s*(\S+)\s+(\S+)\s+cells\s*$")
SYNTH_AREA = re.compile(r"^\s*Chip area for module '\\?(\S+)':\s*(\S+)\s*$")


class ReportError(Exception):
    """A report is missing, or lacks or garbles a figure."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what} reads {text!r}, which is no number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} reads {text!r}")
    return value


def worst_slack(text, side, corner, where="report"):
    """Worst slack in ns over the paths of one report_checks listing of one side and corner."""
    slacks = []
    path_type = path_corner = None
    for line in text.splitlines():
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        match = CORNER.match(line)
        if match:
            path_corner = match.group(1)
            continue
        match = SLACK.match(line)
        if not match:
            continue
        if (path_type, path_corner) != (side, corner):
            raise ReportError(f"{where}: a slack of a {path_type} path at {path_corner}, "
                              f"not of a {side} path at {corner}")
        value = number(match.group(1), f"{where}: slack")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{where}: slack {value} is marked {match.group(2)}")
        slacks.append(value)
        path_type = path_corner = None
    if not slacks:
        raise ReportError(f"{where}: no timed path")
    return min(slacks)


def route_violations(text, where="log"):
    """Violations that the last detailed-route iteration left."""
    counts = [match.group(1) for match in map(VIOLATIONS.search, text.splitlines()) if match]
    if not counts:
        raise ReportError(f"{where}: no count of violations")
    last = counts[-1]
    if not last.isdigit():
        raise ReportError(f"{where}: violations read {last!r}")
    return int(last)


def cell_usage(text, where="log"):
    """Logic cells and their area in um^2 from the final cell usage report, fill cells left out."""
    rows = {}
    inside = False
    for line in text.splitlines():
        if line.startswith("Cell type report:"):
            inside = True
            rows = {}
            continue
        if not inside:
            continue
        match = CELL_ROW.match(line)
        if not match:
            inside = False
            continue
        rows[match.group(1).strip()] = (int(match.group(2)), number(match.group(3), f"{where}: area"))
    if "Total" not in rows:
        raise ReportError(f"{where}: no cell usage report")
    count, area = rows["Total"]
    for kind in ("Fill cell", "Tap cell"):
        if kind in rows:
            count -= rows[kind][0]
            area -= rows[kind][1]
    if count <= 0 or area <= 0:
        raise ReportError(f"{where}: {count} logic cells over {area} um^2")
    return count, area


def synth_usage(text, design="slice_logic", where="report"):
    """Cells and area in um^2 of the design after synthesis, from Yosys's statistics."""
    cells = area = None
    for line in text.splitlines():
        match = SYNTH_CELLS.match(line)
        if match and cells is None:
            if not match.group(1).isdigit():
                raise ReportError(f"{where}: cells read {match.group(1)!r}")
            cells = int(match.group(1))
            continue
        match = SYNTH_AREA.match(line)
        if match and match.group(1) == design:
            area = number(match.group(2), f"{where}: area")
    if cells is None or area is None:
        raise ReportError(f"{where}: no cell count and area of {design}")
    if cells <= 0 or area <= 0:
        raise ReportError(f"{where}: {cells} cells over {area} um^2")
    return cells, area


def synth_figures(reports):
    path = Path(reports) / "synth_stat.txt"
    cells, area = synth_usage(read_text(path), where=str(path))
    return {"synth_cells": cells, "synth_area_um2": area}


def figures(reports, logs, corners):
    reports = Path(reports)
    logs = Path(logs)
    found = synth_figures(reports)
    for corner in corners:
        for check, side in CHECKS.items():
            path = reports / f"6_{check}_{corner}.rpt"
            found[f"{check}_slack_{corner}_ns"] = worst_slack(read_text(path), side, corner, str(path))
    path = logs / "5_2_route.log"
    found["drc_violations"] = route_violations(read_text(path), str(path))
    path = logs / "6_report.log"
    found["cells"], found["area_um2"] = cell_usage(read_text(path), str(path))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True)
    parser.add_argument("--logs")
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--synth-only", action="store_true",
                        help="read only the synthesis statistics")
    args = parser.parse_args(argv)
    if not args.synth_only and (args.logs is None or not args.corners):
        parser.error("--logs and --corners are needed unless --synth-only is given")
    try:
        if args.synth_only:
            found = synth_figures(args.reports)
        else:
            found = figures(args.reports, args.logs, args.corners)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
