#!/usr/bin/env python3
"""DC drop along VOUT in an extracted ldo netlist, with the load current shared equally by the pass fingers."""
import argparse
import re
import sys
from pathlib import Path

NET = "VOUT"
PASS = re.compile(r"\bsg13_hv_pmos\b.*\bw=10u\s+l=0\.45u\b")


class PathError(Exception):
    pass


def on_net(node):
    return node == NET or node.startswith(NET + "__")


def value(text):
    scale = {"m": 1e-3, "k": 1e3, "meg": 1e6}
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|m|k)?", text.lower())
    if not found:
        raise PathError(f"resistance {text!r} is not a number")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def read(text):
    wires, fingers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] in "Rr" and len(fields) >= 4 and on_net(fields[1]) and on_net(fields[2]):
            ohms = value(fields[3])
            if ohms <= 0:
                raise PathError(f"line {number}: {fields[0]} has {ohms} Ohm")
            wires.append((fields[1], fields[2], ohms))
        elif fields[0][0] in "Xx" and PASS.search(line) and fields[2].lower().split("__")[0] == "gate":
            # a pass finger's drain is whichever of its channel terminals lies on VOUT
            ends = [node for node in (fields[1], fields[3]) if on_net(node)]
            if len(ends) != 1:
                raise PathError(f"line {number}: pass finger {fields[0]} has {len(ends)} channel terminals on {NET}")
            fingers.append(ends[0])
    if not fingers:
        raise PathError("no pass finger (sg13_hv_pmos w=10u l=0.45u with its gate on GATE)")
    if not any(NET in pair[:2] for pair in wires) and any(node != NET for node in fingers):
        raise PathError(f"no wire reaches the {NET} port")
    return wires, fingers


def solve(wires, fingers, current):
    nodes = sorted({node for a, b, _ in wires for node in (a, b)} | set(fingers) | {NET})
    index = {node: i for i, node in enumerate(n for n in nodes if n != NET)}
    size = len(index)
    matrix = [[0.0] * size for _ in range(size)]
    source = [0.0] * size
    for a, b, ohms in wires:
        conductance = 1.0 / ohms
        for node, other in ((a, b), (b, a)):
            if node == NET:
                continue
            matrix[index[node]][index[node]] += conductance
            if other != NET:
                matrix[index[node]][index[other]] -= conductance
    for node in fingers:
        if node != NET:
            source[index[node]] += current / len(fingers)

    # Gaussian elimination with partial pivoting; a piece that no wire joins to the port leaves a zero pivot
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            name = next(node for node, i in index.items() if i == column)
            raise PathError(f"{name} is not joined to the {NET} port by any wire")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        source[column], source[pivot] = source[pivot], source[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for k in range(column, size):
                    matrix[row][k] -= factor * matrix[column][k]
                source[row] -= factor * source[column]
    volts = [0.0] * size
    for row in reversed(range(size)):
        volts[row] = (source[row] - sum(matrix[row][k] * volts[k] for k in range(row + 1, size))) / matrix[row][row]
    result = {node: volts[i] for node, i in index.items()}
    result[NET] = 0.0
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="e.g. build/extracted/ldo.spice from signoff extract")
    parser.add_argument("--current", type=float, default=2e-3, help="load current in A (default 2e-3)")
    args = parser.parse_args(argv)
    try:
        wires, fingers = read(args.netlist.read_text())
        volts = solve(wires, fingers, args.current)
    except (OSError, PathError) as error:
        print(f"vout_path: {error}", file=sys.stderr)
        return 1

    drains = [volts[node] for node in fingers]
    mean = sum(drains) / len(drains)
    print(f"pass fingers: {len(fingers)}, VOUT pieces: {len(volts)}, wires: {len(wires)}")
    print(f"drop from the pass drains to the VOUT port at {args.current * 1e3:g} mA: "
          f"mean {mean * 1e3:.3f} mV ({mean / args.current:.3f} Ohm), largest {max(drains) * 1e3:.3f} mV")
    print(f"largest drop at any point of VOUT: {max(volts.values()) * 1e3:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
