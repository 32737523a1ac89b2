#!/usr/bin/env python3
"""Violations and worst slack of the sequencer's OpenROAD run, from the flow's reports and the per-corner timing logs."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("slow", "fast")
ELECTRICAL = ("max slew", "max fanout", "max cap")
DRC_KEYS = ("violation type:", "srcs:", "bbox", "congestion information:", "cutnumber")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise ReportError(f"no {what} in the route log")
    return int(counts[-1])


def route_log_counts(text):
    """Routing violations after the last router iteration, and antenna violations of the final check."""
    drc = last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "final violation count")
    antennas = last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "antenna check")
    return drc, antennas


def drc_report_count(text):
    """Entries of the router's DRC report, which is empty when routing is clean."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip().lower()
        if not stripped:
            continue
        if not stripped.startswith(DRC_KEYS):
            raise ReportError(f"unparsed line in the DRC report: {line.strip()!r}")
        if stripped.startswith("violation type:"):
            count += 1
    return count


def electrical_count(text):
    """Unrepaired max slew, fanout and capacitance violations of the flow's final report."""
    total = 0
    for check in ELECTRICAL:
        found = re.findall(rf"^{check} violation count (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one '{check} violation count' line in the final report, found {len(found)}")
        total += int(found[0])
    return total


def corner_slacks(text):
    """{corner: {"setup": ns, "hold": ns}} from the lines that flow/timing.tcl prints."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        match = re.fullmatch(rf"corner (\w+) (setup|hold)_slack_ns ({NUMBER})\s*", line)
        if not match:
            raise ReportError(f"unparsed slack line: {line.strip()!r}")
        corner, kind, value = match.groups()
        if kind in slacks.get(corner, {}):
            raise ReportError(f"{kind} slack of the {corner} corner given twice")
        slacks.setdefault(corner, {})[kind] = float(value)
    return slacks


def worst_slacks(texts):
    """Worst setup and hold slack over the slow and the fast corner, each of which must be present."""
    found = {}
    for text in texts:
        for corner, values in corner_slacks(text).items():
            if corner in found:
                raise ReportError(f"the {corner} corner appears in two timing logs")
            found[corner] = values
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            if kind not in found.get(corner, {}):
                raise ReportError(f"no {kind} slack for the {corner} corner")
    setup = min(found[corner]["setup"] for corner in CORNERS)
    hold = min(found[corner]["hold"] for corner in CORNERS)
    return setup, hold, found


def summary(route_log, drc_report, finish_report, timing_logs):
    drc_log, antennas = route_log_counts(route_log)
    drc_listed = drc_report_count(drc_report)
    if drc_listed != drc_log:
        raise ReportError(f"the DRC report lists {drc_listed} violations but the route log ends with {drc_log}")
    electrical = electrical_count(finish_report)
    setup, hold, corners = worst_slacks(timing_logs)
    figures = {
        "drc_violations": drc_log,
        "antenna_violations": antennas,
        "electrical_violations": electrical,
        "violations": drc_log + antennas + electrical,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = corners[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = corners[corner]["hold"]
    figures["setup_slack_ns"] = setup
    figures["hold_slack_ns"] = hold
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--finish", required=True)
    parser.add_argument("timing", nargs="+", help="timing logs of flow/timing.tcl, one a corner")
    args = parser.parse_args(argv)
    try:
        figures = summary(read(args.route_log), read(args.drc), read(args.finish), [read(path) for path in args.timing])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
