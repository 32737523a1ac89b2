#!/usr/bin/env python3
"""Table of the frame bench's reads for make demo: photocurrent, out and the step per decade, in each speed."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_points  # noqa: E402

SPEEDS = {"1": "fast", "0": "slow"}


def runs(folder):
    """Run logs of the frame bench under a signoff sim folder, keyed by speed."""
    found = {}
    for log in sorted(Path(folder).glob("spec/frame/*/run.log")):
        match = re.search(r"fast_(\d)(?:\.0)?$", log.parent.name)
        if not match or match.group(1) not in SPEEDS:
            raise MeasureError(f"{log.parent}: no speed in the run folder's name")
        found[SPEEDS[match.group(1)]] = log
    if not found:
        raise MeasureError(f"{folder}: no frame runs (spec/frame/*/run.log)")
    return found


def rows(currents, outs):
    """Reads from dim to bright, each with the fall of out per decade from the dimmer read before it."""
    pairs = sorted(zip(currents, outs))
    table = []
    for index, (current, out) in enumerate(pairs):
        step = None
        if index:
            dimmer_current, dimmer_out = pairs[index - 1]
            step = (dimmer_out - out) / math.log10(current / dimmer_current) * 1e3
        table.append((current, out, step))
    return table


def format_current(current):
    for scale, unit in [(1e-9, "nA"), (1e-12, "pA")]:
        if current >= scale:
            return f"{current / scale:g} {unit}"
    return f"{current:g} A"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim ... frame")
    arguments = parser.parse_args()
    try:
        logs = runs(arguments.folder)
        print(f"{'speed':<6} {'photocurrent':>12} {'out (V)':>9} {'step (mV/decade)':>17}")
        for speed in ["fast", "slow"]:
            if speed not in logs:
                continue
            currents, outs = read_points(logs[speed].read_text(), "read")
            for current, out, step in rows(currents, outs):
                shown = f"{step:.1f}" if step is not None else "-"
                print(f"{speed:<6} {format_current(current):>12} {out:9.4f} {shown:>17}")
    except (MeasureError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"demo_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
