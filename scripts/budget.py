#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from pathlib import Path

# key, unit, sign the value must have
INPUTS = (("phase_noise_dbc", "dBc/Hz", -1), ("offset_hz", "Hz", 1), ("pushing_hz_per_v", "Hz/V", 1),
          ("share_db", "dB", 1))


def fail(message):
    print(f"budget: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    try:
        with open(path, "rb") as file:
            table = tomllib.load(file)
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror or error}")
    except ValueError as error:
        fail(f"{path} is not valid TOML: {error}")

    values = {}
    for key, unit, sign in INPUTS:
        if key not in table:
            fail(f"{path} has no {key} ({unit})")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{key} in {path} must be a finite number in {unit}, not {value!r}")
        if value * sign <= 0:
            fail(f"{key} in {path} must be {'positive' if sign > 0 else 'negative'}, not {value}")
        values[key] = float(value)
    return values


parser = argparse.ArgumentParser(description="regulator noise limit from the VCO phase-noise budget")
parser.add_argument("inputs", nargs="?", default=Path(__file__).with_name("budget.toml"), type=Path)
parser.add_argument("--measured", type=float, metavar="NV", help="output noise density in nV/rtHz to check")
arguments = parser.parse_args()
if arguments.measured is not None and not (math.isfinite(arguments.measured) and arguments.measured > 0):
    fail(f"--measured must be a positive number in nV/rtHz, not {arguments.measured}")
budget = read(arguments.inputs)

# equations (1) and (2), section 2 of "A Design of a Low Noise and Low Power
# Low Drop Out Regulator with Fast Settling Time Technique"
vco = budget["phase_noise_dbc"]
ldo = vco - budget["share_db"]
power = 10 ** (vco / 10) + 10 ** (ldo / 10)
limit = 10 ** (ldo / 20) * math.sqrt(2) * budget["offset_hz"] / budget["pushing_hz_per_v"] * 1e9
if power == 0 or limit == 0 or not math.isfinite(limit):
    fail(f"inputs in {arguments.inputs} are out of range and give no finite noise limit")
total = 10 * math.log10(power)

print(f"budget.ldo_share_dbc = {ldo:.1f}")
print(f"budget.noise_limit_nv = {limit:.1f}")
print(f"budget.total_dbc = {total:.2f}")
print(f"The regulator may add {limit:.3f} nV/rtHz at {budget['offset_hz'] / 1e3:g} kHz, "
      f"its share of {ldo:.1f} dBc/Hz through {budget['pushing_hz_per_v'] / 1e6:g} MHz/V of pushing.")
print(f"With the VCO itself at {vco:.1f} dBc/Hz and the regulator at its share, the total is {total:.2f} dBc/Hz.")

if arguments.measured is not None:
    verdict = "meets" if arguments.measured <= limit else "exceeds"
    print(f"measured {arguments.measured:g} nV/rtHz {verdict} the limit of {limit:.3f} nV/rtHz")
    sys.exit(0 if arguments.measured <= limit else 1)
