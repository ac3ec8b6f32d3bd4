import math
import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT

KIT = os.environ.get("PDK_ROOT", "/opt/pdk")


class BenchError(RuntimeError):
    """A bench that could not run or printed no usable figure, kept apart from the AssertionError of a comparison."""


def run_bench(folder, bench, cell, substitutions=(), netlist_text=None, corner="tt", temp=27, vdd=3.3, passives="typ",
              netlist_path=None):
    """Run a bench deck on a generated schematic netlist in ngspice; returns the figures it prints, and leaves what
    ngspice wrote in run.log of the folder, as signoff does."""
    netlist = netlist_path or ROOT / "build" / "netlist" / f"{cell}.spice"
    if netlist_text is None:
        if not netlist.exists():
            pytest.fail(f"{netlist} is missing: run make first")
        netlist_text = netlist.read_text()
    models = f"{KIT}/ihp-sg13g2/libs.tech/ngspice/models"
    (folder / ".spiceinit").write_text((ROOT / "tests" / "cases" / "spiceinit").read_text().replace("$PDK_ROOT", KIT))
    deck_path = bench if hasattr(bench, "read_text") else ROOT / "benches" / f"{bench}.sp"
    title, *deck = deck_path.read_text().splitlines()
    body = "\n".join(deck)
    for old, new in substitutions:
        if old not in body:
            raise BenchError(f"{old!r} is not in {deck_path}")
        body = body.replace(old, new)
    (folder / "dut.spice").write_text(netlist_text)
    (folder / "run.sp").write_text(f"{title}\n.lib {models}/cornerMOShv.lib mos_{corner}\n"
                                   f".lib {models}/cornerRES.lib res_{passives}\n.lib {models}/cornerCAP.lib cap_{passives}\n.temp {temp}\n"
                                   f".param vdd={vdd}\n.include dut.spice\n{body}\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", done.stdout, re.M):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            raise BenchError(f"the {deck_path.stem} bench printed {name} = {value}, which is not a number") from None
    if done.returncode != 0 or not figures:
        raise BenchError(f"ngspice printed no figure ({done.returncode}):\n{done.stdout[-2000:]}\n"
                         f"{done.stderr[-2000:]}")
    return {name: values[0] if len(values) == 1 else values for name, values in figures.items()}


def bench_figures(folder, bench, standin, names, substitutions=(), edits=(), parameters=None, **options):
    """Run a bench on the schematic (standin "ldo") or on tests/cases/BENCH_STANDIN.spice, whose parameters and
    text can be changed first; every name must come back as one finite figure."""
    if standin == "ldo":
        figures = run_bench(folder, bench, "ldo", substitutions, netlist_path=ROOT / "cells" / "ldo.spice", **options)
    else:
        text = (ROOT / "tests" / "cases" / f"{bench}_{standin}.spice").read_text()
        for old, new in edits:
            if old not in text:
                raise BenchError(f"{old!r} is not in the {standin} stand-in")
            text = text.replace(old, new)
        for name, value in (parameters or {}).items():
            text, count = re.subn(rf" {name}=\S+", f" {name}={value:g}", text)
            if count != 1:
                raise BenchError(f"the {standin} stand-in sets {name} {count} times")
        figures = run_bench(folder, bench, "ldo", substitutions, text, **options)
    for name in names:
        value = figures.get(name)
        if not isinstance(value, float) or not math.isfinite(value):
            raise BenchError(f"the {bench} bench printed no single finite {name}: {value!r}")
    return figures


def garbled_figure_cases(name, value, other):
    """(printed, message) pairs that stand in for a bench's print line of name: gone, printed with a unit, printed
    as nan and printed twice, each with the message that bench_figures must fail with."""
    return [("", re.escape(f"printed no single finite {name}: None")),
            (f"echo {name} = {value}u\n", re.escape(f"printed {name} = {value}u, which is not a number")),
            (f"echo {name} = nan\n", re.escape(f"printed no single finite {name}: nan")),
            (f"echo {name} = {value}\necho {name} = {other}\n",
             re.escape(f"printed no single finite {name}: [{float(value)}, {float(other)}]"))]


def spec_row(config, row):
    """One row of signoff/CONFIG, the specification's own limits file or the project's configuration."""
    rows = tomllib.loads((ROOT / "signoff" / config).read_text())["spec"]
    found = [spec for spec in rows if spec["name"] == row]
    if len(found) != 1:
        raise KeyError(f"signoff/{config} has {len(found)} rows named {row}")
    return found[0]


def limit(config, row, key):
    return spec_row(config, row)[key]


def meets(value, config, row):
    spec = spec_row(config, row)
    if "min" not in spec and "max" not in spec:
        raise KeyError(f"signoff/{config} row {row} has no limit")
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def either_side(config, row, key, share=0.01):
    """(value, met) a share of the limit inside it and the same share past it, for parametrized cases."""
    bound = limit(config, row, key)
    step = abs(bound) * share
    if step == 0:
        raise ValueError(f"signoff/{config} row {row} has a {key} of zero, which no share can step past")
    if key == "max":
        return [(bound - step, True), (bound + step, False)]
    return [(bound + step, True), (bound - step, False)]
