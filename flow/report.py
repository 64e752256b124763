"""Figures of the sequencer's routed layout, read from the reports that flow/sta.tcl writes."""

import math
import re
import sys
from pathlib import Path

REPORTS = "sta"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODES = ("test", "detector")


class ReportError(Exception):
    pass


def read(folder, name):
    path = Path(folder) / REPORTS / name
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not a finite number")
    return value


def route_violations(text):
    """Number of violations in a drt::check_drc report; an empty report has none."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    # each violation takes three lines: its type, its sources and its box
    if len(lines) % 3:
        raise ReportError(f"design rule report: {len(lines)} lines, not three for each violation")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (kind.startswith("violation type: ") and sources.startswith("srcs:") and re.match(r"bbox = \(.*\) on Layer \S+$", box)):
            raise ReportError(f"design rule report: unreadable violation at line {start + 1}: '{kind}'")
    return len(lines) // 3


def worst_slacks(text):
    """Worst setup and hold slack in ns over the corners of the timing report, which must hold a slow and a fast one."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", "check", "slack_ns", "endpoint"]:
        raise ReportError("timing report: no header 'corner check slack_ns endpoint'")
    slacks = {}
    for row in lines[1:]:
        if len(row) != 4 or row[1] not in ("setup", "hold"):
            raise ReportError(f"timing report: unreadable row '{' '.join(row)}'")
        corner, check, value, _ = row
        if (corner, check) in slacks:
            raise ReportError(f"timing report: {check} at {corner} given twice")
        slacks[corner, check] = number(value, f"timing report, {check} at {corner}")
    corners = sorted({corner for corner, _ in slacks})
    for corner in corners:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ReportError(f"timing report: no {check} slack at {corner}")
    if not any(corner.startswith("ss") for corner in corners) or not any(corner.startswith("ff") for corner in corners):
        raise ReportError(f"timing report: corners {', '.join(corners) or 'none'} lack a slow (ss) or a fast (ff) one")
    return tuple(min(value for (_, kind), value in slacks.items() if kind == check) for check in ("setup", "hold"))


def total_power_uw(text, where="power report"):
    """Total of OpenSTA's report_power, in uW."""
    if not re.search(r"Power \(Watts\)", text):
        raise ReportError(f"{where}: no column heading in Watts")
    totals = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text)
    if len(totals) != 1:
        raise ReportError(f"{where}: {len(totals)} readable Total rows, not one")
    internal, switching, leakage, total = (number(value, f"{where}, Total") for value in totals[0])
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise ReportError(f"{where}: a Total of {total} W does not add up")
    return total * 1e6


def check_activity(text):
    """Every simulated mode must have annotated every pin of the netlist."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["mode", "pins", "annotated"]:
        raise ReportError("activity report: no header 'mode pins annotated'")
    counts = {}
    for row in lines[1:]:
        if len(row) != 3 or not row[1].isdigit() or not row[2].isdigit():
            raise ReportError(f"activity report: unreadable row '{' '.join(row)}'")
        counts[row[0]] = int(row[1]), int(row[2])
    for mode in MODES:
        if mode not in counts:
            raise ReportError(f"activity report: no {mode} mode")
        pins, annotated = counts[mode]
        if pins == 0 or annotated != pins:
            raise ReportError(f"activity report: {mode} mode annotates {annotated} of {pins} pins")


def simulated_power_uw(folder):
    """Power in uW with the simulated activity of each mode, after the annotation is checked."""
    check_activity(read(folder, "activity.rpt"))
    return {mode: total_power_uw(read(folder, f"power_{mode}.rpt"), f"{mode} power report") for mode in MODES}


def area(text):
    """Die area in um2, logic cell count and logic cell area in um2, from the area report."""
    die = re.search(rf"(?m)^die\s+({NUMBER}) x ({NUMBER}) um\s*$", text)
    cells = re.search(r"(?m)^cells\s+(\d+)\s*$", text)
    cell_area = re.search(rf"(?m)^cell_area\s+({NUMBER}) um2\s*$", text)
    if not (die and cells and cell_area):
        raise ReportError("area report: no die, cells or cell_area line")
    die_area = number(die[1], "area report, die") * number(die[2], "area report, die")
    if die_area <= 0 or int(cells[1]) == 0:
        raise ReportError("area report: an empty die")
    return die_area, int(cells[1]), number(cell_area[1], "area report, cell_area")


def figures(folder):
    setup, hold = worst_slacks(read(folder, "timing.rpt"))
    die_area, cells, cell_area = area(read(folder, "area.rpt"))
    power = simulated_power_uw(folder)
    return {
        "route_violations": route_violations(read(folder, "drc.rpt")),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_uw": max(power.values()),
        "power_test_uw": power["test"],
        "power_detector_uw": power["detector"],
        "power_default_activity_uw": total_power_uw(read(folder, "power_default.rpt"), "default activity power report"),
        "die_area_um2": die_area,
        "cells": cells,
        "cell_area_um2": cell_area,
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: report.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
