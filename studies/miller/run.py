#!/usr/bin/env python3
"""Runs of the decks in this folder on the frozen Miller schematic (ldo_miller.spice), one ngspice thread each."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SCHEMATIC = HERE / "ldo_miller.spice"

WITHOUT_CB = ("drop", "XCb ")
WITHOUT_PULL_DOWN = ("drop", "XMvo ")
FAST_SET_WITH_VIN = ("replace", "Vfast fast 0 0", "Vfast fast vin 0")

CASES = {
    "load_step_tt": ("load_step", "tt", 27, 3.3, "typ", []),
    "load_step_ss": ("load_step", "ss", -40, 2.7, "wcs", []),
    "load_step_ff": ("load_step", "ff", 125, 3.6, "bcs", []),
    "bias_kick_no_cb": ("bias_kick", "ss", -40, 2.7, "wcs", [WITHOUT_CB]),
    "power_up": ("power_up", "tt", 27, 3.3, "typ", []),
    "power_up_fast_set": ("power_up", "tt", 27, 3.3, "typ", [FAST_SET_WITH_VIN]),
    "enable_step": ("enable_step", "tt", 27, 3.3, "typ", []),
    "enable_step_fast_set": ("enable_step", "tt", 27, 3.3, "typ", [FAST_SET_WITH_VIN]),
    "enable_low": ("enable_low", "tt", 27, 3.3, "typ", []),
    "enable_low_no_pull_down": ("enable_low", "tt", 27, 3.3, "typ", [WITHOUT_PULL_DOWN]),
    "fast_set_dc": ("fast_set_dc", "ff", 125, 3.6, "bcs", []),
}


class StudyError(Exception):
    pass


def edit(schematic, deck, changes):
    for change in changes:
        if change[0] == "drop":
            kept = [line for line in schematic.splitlines() if not line.startswith(change[1])]
            if len(kept) == len(schematic.splitlines()):
                raise StudyError(f"no line starts with {change[1]!r} in the schematic")
            schematic = "\n".join(kept) + "\n"
        else:
            if change[1] not in deck:
                raise StudyError(f"{change[1]!r} is not in the deck")
            deck = deck.replace(change[1], change[2])
    return schematic, deck


def spiceinit(folder):
    # the kit's own .spiceinit, as its README asks, held to one thread
    source = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise StudyError(f"{source} is missing")
    (folder / ".spiceinit").write_text(source.read_text() + "\nset num_threads=1\n")


def figures(stdout, names):
    found = {}
    for name in names:
        # meas echoes a figure that is also printed, so every line must agree
        lines = set(re.findall(rf"^{name}\s*=\s*(\S+)\s*$", stdout, re.M))
        if len(lines) != 1:
            raise StudyError(f"{name} printed {len(lines)} different values" if lines else f"{name} not printed")
        value = lines.pop()
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"{name} = {value} is not a number") from None
    return found


def run(name, out, timeout):
    deck_name, corner, temp, vdd, passives, changes = CASES[name]
    deck_path = HERE / f"{deck_name}.sp"
    title, *body = deck_path.read_text().splitlines()
    schematic, deck = edit(SCHEMATIC.read_text(), "\n".join(body), changes)
    names = re.findall(r"^print\s+(\w+)\s*$", deck, re.M)
    if not names:
        raise StudyError(f"{deck_path} prints no figure")

    folder = out / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spiceinit(folder)
    (folder / "dut.spice").write_text(schematic)
    models = KIT / "libs.tech" / "ngspice" / "models"
    (folder / "run.sp").write_text(
        f"{title}\n.lib {models}/cornerMOShv.lib mos_{corner}\n.lib {models}/cornerRES.lib res_{passives}\n"
        f".lib {models}/cornerCAP.lib cap_{passives}\n.temp {temp}\n.param vdd={vdd}\n.include dut.spice\n{deck}\n")

    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK=KIT.name)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{name}: ngspice ran past {timeout} s") from None
    (folder / "log.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{name}: ngspice exited with {done.returncode}, see {folder / 'log.txt'}")
    try:
        return figures(done.stdout, names)
    except StudyError as error:
        raise StudyError(f"{name}: {error}, see {folder / 'log.txt'}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help=f"default: all of {', '.join(CASES)}")
    parser.add_argument("--out", type=Path, default=Path("build/studies/miller"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=3600)
    args = parser.parse_args(argv)
    unknown = [name for name in args.cases if name not in CASES]
    if unknown:
        parser.error(f"unknown case {', '.join(unknown)}")
    if shutil.which("ngspice") is None:
        print("study: ngspice is not on PATH", file=sys.stderr)
        return 1

    names = args.cases or list(CASES)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {name: pool.submit(run, name, args.out, args.timeout) for name in names}
    status = 0
    for name, future in futures.items():
        try:
            results = future.result()
        except StudyError as error:
            print(f"study: {error}", file=sys.stderr)
            status = 1
            continue
        deck_name, corner, temp, vdd, passives, _ = CASES[name]
        where = f"{corner} {temp} C {vdd} V {passives}"
        print(f"{name} ({where}): " + ", ".join(f"{key}={value:.6g}" for key, value in results.items()))
    return status


if __name__ == "__main__":
    sys.exit(main())
