#!/usr/bin/env python3
"""Totals of the Icarus benches' results: failures of the self-checking benches and unknowns of the reset test."""

import argparse
import re
import sys
from pathlib import Path

FIGURES = ("failures", "reset_unknowns")


class ResultError(Exception):
    pass


def result(text, source):
    """(figure, count) of the one result line that a bench prints as it ends."""
    found = []
    for line in text.splitlines():
        for figure in FIGURES:
            if line.startswith(f"{figure} ="):
                match = re.fullmatch(rf"{figure} = (\d+)\s*", line)
                if not match:
                    raise ResultError(f"{source}: unparsed result line {line.strip()!r}")
                found.append((figure, int(match.group(1))))
    if len(found) != 1:
        raise ResultError(f"{source}: expected one result line, found {len(found)}")
    return found[0]


def totals(logs):
    """{figure: total} and the (name, figure, count) of each log, in the order given."""
    each = []
    for path in logs:
        path = Path(path)
        if not path.is_file():
            raise ResultError(f"{path} is missing")
        figure, count = result(path.read_text(errors="replace"), path.name)
        each.append((path.stem, figure, count))
    summed = {}
    for _, figure, count in each:
        summed[figure] = summed.get(figure, 0) + count
    return summed, each


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--expect", action="append", choices=FIGURES, default=[],
                        help="a figure that some log must give")
    parser.add_argument("logs", nargs="+")
    args = parser.parse_args(argv)
    try:
        summed, each = totals(args.logs)
        for figure in args.expect:
            if figure not in summed:
                raise ResultError(f"no log gives {figure}")
    except ResultError as error:
        print(f"logic_results: {error}", file=sys.stderr)
        return 1
    for name, figure, count in each:
        print(f"{figure}_{name} = {count}")
    for figure, count in summed.items():
        print(f"{figure} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
