#!/usr/bin/env python3
"""Compare the figures of two signoff spec folders (values.csv), row by row and point by point."""
import argparse
import csv
import math
import sys
from pathlib import Path


class CompareError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    if not rows or any(key not in rows[0] for key in ("row", "where", "value")):
        raise CompareError(f"{path}: no values, or not a values.csv")
    values = {}
    for line, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise CompareError(f"{path}:{line}: value {row['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{path}:{line}: value {row['value']!r} is not finite")
        values[(row["row"], row["where"])] = value
    return values


def compare(first, second, tolerance, floor):
    if set(first) != set(second):
        only = sorted(set(first) ^ set(second))
        raise CompareError(f"the folders differ in their points: {only[:4]}")
    lines = []
    worst = None
    for key in sorted(first):
        a, b = first[key], second[key]
        scale = max(abs(a), abs(b))
        relative = 0.0 if scale == 0 else abs(a - b) / scale
        # a figure far below the floor is numerical noise, reported but not judged
        judged = scale >= floor.get(key[0], 0.0)
        if judged and (worst is None or relative > worst[1]):
            worst = (key, relative)
        lines.append((key, a, b, relative, judged))
    if worst is None:
        raise CompareError("no figure was judged")
    return lines, worst, worst[1] <= tolerance


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first", type=Path, help="values.csv of the first run")
    parser.add_argument("second", type=Path, help="values.csv of the second run")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="largest relative difference allowed")
    parser.add_argument("--floor", action="append", default=[], metavar="ROW=VALUE",
                        help="a row whose figures below VALUE are not judged")
    options = parser.parse_args(arguments)
    try:
        floor = {}
        for entry in options.floor:
            name, _, value = entry.partition("=")
            try:
                floor[name] = float(value)
            except ValueError:
                raise CompareError(f"--floor {entry!r} is not ROW=VALUE") from None
        lines, worst, within = compare(read_values(options.first), read_values(options.second), options.tolerance, floor)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for (row, where), a, b, relative, judged in lines:
        note = "" if judged else "  (not judged)"
        print(f"{row:<18} {where:<40} {a:>14.6g} {b:>14.6g} {100 * relative:9.4f} %{note}")
    (row, where), relative = worst
    verdict = "within" if within else "outside"
    print(f"largest difference {100 * relative:.4f} % ({row} at {where}), {verdict} {100 * options.tolerance:g} %")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
