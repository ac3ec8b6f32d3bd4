#!/usr/bin/env python3
"""Rerun every ngspice run that signoff left under a spec folder, one thread each, and print its CPU time."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

SPICEINIT = Path(__file__).resolve().parent.parent / "tests" / "cases" / "spiceinit"
FIGURE = re.compile(r"^\w+\s*=\s*[-+0-9.eE]+\s*$", re.M)


class TimingError(Exception):
    pass


def find_runs(spec):
    runs = sorted(spec.glob("*/*/run.sp"))
    if not spec.is_dir() or not runs:
        raise TimingError(f"{spec} holds no BENCH/RUN/run.sp")
    return [deck.parent for deck in runs]


def time_run(folder, scratch, core, limit):
    work = scratch / folder.parent.name / folder.name
    shutil.copytree(folder, work, dirs_exist_ok=True)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    (work / ".spiceinit").write_text(SPICEINIT.read_text().replace("$PDK_ROOT", kit))
    command = ["/usr/bin/time", "-o", "cpu.txt", "-f", "%U %S", "ngspice", "-b", "run.sp"]
    if core is not None:
        command = ["taskset", "-c", str(core)] + command
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise TimingError(f"{folder} ran past {limit} s") from None
    (work / "time.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not FIGURE.search(done.stdout):
        raise TimingError(f"{folder} failed ({done.returncode}) or printed no figure, see {work / 'time.log'}")
    try:
        user, system = (float(value) for value in (work / "cpu.txt").read_text().split()[-2:])
    except (OSError, ValueError):
        raise TimingError(f"{folder}: no CPU time in {work / 'cpu.txt'}") from None
    return user + system


def time_all(runs, scratch, cores, limit):
    pending = list(runs)
    seconds = {}
    failures = []
    lock = threading.Lock()

    def worker(core):
        while True:
            with lock:
                if not pending or failures:
                    return
                folder = pending.pop(0)
            try:
                value = time_run(folder, scratch, core, limit)
            except TimingError as error:
                with lock:
                    failures.append(str(error))
                return
            with lock:
                seconds[folder] = value

    threads = [threading.Thread(target=worker, args=(core,)) for core in cores]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if failures:
        raise TimingError("\n".join(failures))
    return seconds


def makespan(times, cores):
    # longest run first onto the least loaded core
    loads = [0.0] * cores
    for value in sorted(times, reverse=True):
        loads[loads.index(min(loads))] += value
    return max(loads)


def list_table(title, header, rows):
    lines = ["", f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def table(seconds, detail, cores):
    lines = []
    benches = sorted({folder.parent.name for folder in seconds})
    for bench in detail:
        if bench not in benches:
            raise TimingError(f"no run of bench {bench}")
        rows = [[folder.name, f"{value:.2f}"] for folder, value in sorted(seconds.items(), key=lambda item: str(item[0]))
                if folder.parent.name == bench]
        lines += list_table(f"Runs of the {bench} bench", ["Run", "CPU s"], rows)
    rows = []
    for bench in benches:
        times = [value for folder, value in seconds.items() if folder.parent.name == bench]
        rows.append([bench, len(times), f"{sum(times):.1f}", f"{max(times):.2f}"])
    everything = list(seconds.values())
    rows.append(["sum", len(everything), f"{sum(everything):.1f}", f"{max(everything):.2f}"])
    lines += list_table("CPU time by bench", ["Bench", "Runs", "CPU s", "Longest run, s"], rows)
    lines += ["", f"On {cores} cores, longest run first: {makespan(everything, cores):.1f} s"]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a signoff spec folder, such as build/signoff/ldo/spec")
    parser.add_argument("--scratch", type=Path, required=True)
    parser.add_argument("--cores", default="", help="cores to pin the runs to, one run per core at a time")
    parser.add_argument("--detail", default="", help="benches whose runs are listed one by one")
    parser.add_argument("--limit", type=float, default=1800, help="seconds allowed for one run")
    parser.add_argument("--project-cores", type=int, default=2)
    options = parser.parse_args(arguments)
    cores = [int(core) for core in options.cores.split(",") if core] or [None]
    try:
        runs = find_runs(options.spec)
        seconds = time_all(runs, options.scratch, cores, options.limit)
        print(table(seconds, [bench for bench in options.detail.split(",") if bench], options.project_cores))
    except TimingError as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
