#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi" / "psp103.osdi"
FOLDER = Path(__file__).resolve().parent / "lut"

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS = {"nmos": (0.45, 1.0, 2.0, 5.0, 10.0), "pmos": (0.4, 1.0, 2.0, 5.0, 10.0)}
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)
COLUMNS = ("l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vdsat")
QUANTITIES = ("ids", "gm", "gds", "vdss")

WIDTH_UM = 10.0
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.2, 2.5, 0.01
KEEP_EVERY = 5
AC_HZ = 1e6
WORKERS = 2


def temp_name(temp):
    if temp not in TEMPS:
        raise ValueError(f"temperature {temp!r} is not tabulated, use one of {TEMPS}")
    return f"m{-temp}" if temp < 0 else str(temp)


def table_path(device, corner, temp, folder=FOLDER):
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not tabulated, use one of {tuple(DEVICES)}")
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not tabulated, use one of {CORNERS}")
    return Path(folder) / f"{device}_{corner}_{temp_name(temp)}.csv"


def probe(device, index, quantity):
    return f"@n.x{device[0]}{index}.n{DEVICES[device]}[{quantity}]"


def kept_vgs():
    count = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    return [round(VGS_START + k * VGS_STEP, 6) for k in range(0, count, KEEP_EVERY)]


# simulation

def deck(corner, temp):
    lines = [f"gm/id sweep mos_{corner} {temp} C", f".lib {MODELS} mos_{corner}", f".temp {temp}",
             f"vd d 0 {VDS}", f"vdp dp 0 {-VDS}", "vg g 0 dc 0 ac 1", "egp gp 0 g 0 -1"]
    ammeters = []
    for device, gate, drain in (("nmos", "g", "d"), ("pmos", "gp", "dp")):
        for index, length in enumerate(LENGTHS[device]):
            name = f"{device[0]}{index}"
            lines += [f"vg{name} {gate} g{name} 0",
                      f"x{name} {drain} g{name} 0 0 {DEVICES[device]} w={WIDTH_UM}u l={length}u ng=1"]
            ammeters.append(f"imag(i(vg{name}))")

    # cgg is taken from one AC point at each kept VGS, because the operating-point cgg of
    # the PSP instance leaves out the overlap capacitances and overstates fT by up to 3x
    # at l=0.45u
    vectors = [probe(device, index, quantity) for device in DEVICES
               for index in range(len(LENGTHS[device])) for quantity in QUANTITIES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
              f"dc vg {VGS_START} {VGS_STOP} {VGS_STEP}", f"wrdata sweep.txt {' '.join(vectors)}",
              "unset wr_vecnames", "set appendwrite", "save all",
              f"foreach gate {' '.join(f'{vgs:g}' for vgs in kept_vgs())}", "alter vg dc = $gate",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", f"wrdata gate.txt {' '.join(ammeters)}", "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def numbers(path, columns, count, what, names=None):
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path.name} for {what}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if names is not None:
        if not rows or rows[0][1:] != names:
            raise RuntimeError(f"ngspice wrote unexpected columns in {path.name} for {what}")
        rows = rows[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        data = np.empty((0, columns))
    if data.shape != (count, columns) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name} for {what} holds {len(rows)} rows, expected {count} of {columns} numbers")
    return data


def simulate(corner, temp):
    text, vectors = deck(corner, temp)
    what = f"mos_{corner} at {temp} C"
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
        (folder / "sweep.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=300)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice failed for {what} ({done.returncode}):\n"
                               f"{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
        count = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
        sweep = numbers(folder / "sweep.txt", len(vectors) + 1, count, what, vectors)
        gate = numbers(folder / "gate.txt", len(LENGTHS["nmos"]) + len(LENGTHS["pmos"]) + 1, len(kept_vgs()), what)

    # the pmos gates see the AC drive inverted through egp
    results = {vector: sweep[:, column + 1] for column, vector in enumerate(vectors)}
    column = 1
    for device in DEVICES:
        sign = -1 if device == "pmos" else 1
        for index in range(len(LENGTHS[device])):
            results[probe(device, index, "cgg")] = sign * gate[:, column] / (2 * math.pi * AC_HZ)
            column += 1
    return sweep[:, 0], results


def rows_for(device, vgs, results):
    keep = slice(0, None, KEEP_EVERY)
    if not np.allclose(vgs[keep], kept_vgs()):
        raise RuntimeError("the DC sweep points do not line up with the AC points")
    rows = []
    for index, length in enumerate(LENGTHS[device]):
        ids, gm, gds, vdsat = (results[probe(device, index, quantity)][keep] for quantity in QUANTITIES)
        cgg = results[probe(device, index, "cgg")]
        if np.any(ids <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise RuntimeError(f"{DEVICES[device]} l={length}u has a non-positive current, gm, gds or cgg")
        columns = (np.full(ids.shape, length), vgs[keep], ids / (WIDTH_UM * 1e-6), gm / ids, gm / gds,
                   gm / (2 * math.pi * cgg), vdsat)
        rows += zip(*columns)
    return rows


def write(path, header, rows):
    lines = [header, ",".join(COLUMNS)]
    lines += [",".join(f"{value:.4g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def generate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    runs = [(corner, temp) for corner in CORNERS for temp in TEMPS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sweeps = list(pool.map(lambda run: simulate(*run), runs))

    for (corner, temp), (vgs, results) in zip(runs, sweeps):
        for device, name in DEVICES.items():
            bias = ", vgs is VSG and VDS is VSD" if device == "pmos" else ""
            header = (f"# generated by scripts/gmid.py from ihp-sg13g2 cornerMOShv.lib section mos_{corner}, "
                      f"{name} at {temp} C, w={WIDTH_UM:g}u ng=1, VDS={VDS} V, VSB=0{bias}, "
                      f"ft_hz is gm/(2 pi Cgg) with Cgg from a {AC_HZ / 1e6:g} MHz AC point, do not edit")
            write(table_path(device, corner, temp, folder), header, rows_for(device, vgs, results))


# lookup

def load(device, corner, temp, folder=FOLDER):
    path = table_path(device, corner, temp, folder)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, run scripts/gmid.py --out {folder}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("# generated by scripts/gmid.py"):
        raise ValueError(f"{path} is empty or lacks the scripts/gmid.py comment line")
    if tuple(lines[1].split(",")) != COLUMNS:
        raise ValueError(f"{path} has columns {lines[1]!r}, expected {','.join(COLUMNS)}")

    values = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number} is not {len(COLUMNS)} finite numbers: {line!r}")
        values.append(row)
    data = np.array(values)

    table = {column: data[:, index] for index, column in enumerate(COLUMNS)}
    for column in COLUMNS:
        if np.any(table[column] <= 0):
            raise ValueError(f"{path} has a non-positive {column}")
    for length in LENGTHS[device]:
        if np.count_nonzero(np.isclose(table["l_um"], length)) < 2:
            raise ValueError(f"{path} has fewer than two rows at l={length}u")
    table["path"] = path
    return table


def slopes(x, y):
    steps = np.diff(x)
    secants = np.diff(y) / steps
    result = np.empty_like(y)
    result[0], result[-1] = secants[0], secants[-1]
    for k in range(1, len(y) - 1):
        if secants[k - 1] * secants[k] <= 0:
            result[k] = 0.0
        else:
            left, right = 2 * steps[k] + steps[k - 1], steps[k] + 2 * steps[k - 1]
            result[k] = (left + right) / (left / secants[k - 1] + right / secants[k])
    return result


def hermite(x0, x1, y0, y1, slope0, slope1, x):
    step = x1 - x0
    t = (x - x0) / step
    return ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * step * slope0
            + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * step * slope1)


def at_gm_id(table, l_um, gm_id):
    lengths = sorted(set(table["l_um"].tolist()))
    match = [length for length in lengths if math.isclose(length, l_um, rel_tol=1e-6)]
    if not match:
        raise ValueError(f"l={l_um}u is not tabulated in {table['path']}, use one of {lengths}")
    rows = np.isclose(table["l_um"], match[0], rtol=1e-6, atol=0)
    order = np.argsort(table["vgs"][rows])
    column = {name: table[name][rows][order] for name in COLUMNS}

    # use only the tail above the gm/ID peak where gm/ID falls strictly, because the
    # subthreshold plateau ripples and rounding can leave two equal values at the peak
    start = len(column["gm_id"]) - 1
    while start > 0 and column["gm_id"][start - 1] > column["gm_id"][start]:
        start -= 1
    column = {name: values[start:] for name, values in column.items()}
    vgs, falling = column["vgs"], column["gm_id"]
    if len(falling) < 2:
        raise ValueError(f"gm/ID does not fall with VGS at l={match[0]}u in {table['path']}")
    low, high = falling[-1], falling[0]
    if not low <= gm_id <= high:
        raise ValueError(f"gm/ID {gm_id} is outside {low:.4g} to {high:.4g} 1/V at l={match[0]}u "
                         f"in {table['path']}")

    # VGS comes from a monotone cubic through gm/ID, and ln(ID) from a cubic whose slope
    # at every point is gm/ID itself. Plain linear interpolation between 50 mV points is
    # off by up to 12 percent in ID near the weak to strong inversion knee.
    k = min(int(np.nonzero(falling >= gm_id)[0][-1]), len(falling) - 2)
    gm_slopes = slopes(vgs, falling)
    below, above = vgs[k], vgs[k + 1]
    for _ in range(50):
        middle = (below + above) / 2
        if hermite(vgs[k], vgs[k + 1], falling[k], falling[k + 1], gm_slopes[k], gm_slopes[k + 1], middle) > gm_id:
            below = middle
        else:
            above = middle
    target = (below + above) / 2
    current = hermite(vgs[k], vgs[k + 1], math.log(column["id_per_w"][k]), math.log(column["id_per_w"][k + 1]),
                      falling[k], falling[k + 1], target)

    row = {"l_um": match[0], "gm_id": float(gm_id), "vgs": float(target), "id_per_w": math.exp(current)}
    row["ft_hz"] = math.exp(np.interp(target, vgs, np.log(column["ft_hz"])))
    for name in ("gm_gds", "vdsat"):
        row[name] = float(np.interp(target, vgs, column[name]))
    return row


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables of the HV MOSFETs from ngspice sweeps")
    parser.add_argument("--out", type=Path, default=FOLDER, help="folder for the CSV tables")
    arguments = parser.parse_args()
    begin = time.monotonic()
    try:
        generate(arguments.out)
    except RuntimeError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"gmid: wrote {len(DEVICES) * len(CORNERS) * len(TEMPS)} tables to {arguments.out} "
          f"in {time.monotonic() - begin:.1f} s")


if __name__ == "__main__":
    main()
