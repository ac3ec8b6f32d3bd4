#!/usr/bin/env bash
# Thresholds of the VIN-good lockout on the present schematic: VIN swept from 0 to the corner's supply and back in
# 4 ms with EN tied to VIN, at every corner and at -40, 27 and 125 C.
# usage: studies/ldo_lockout/run.sh [FOLDER]    (default build/studies/ldo_lockout)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_lockout}" && cd "${1:-$root/build/studies/ldo_lockout}" && pwd)
mkdir -p "$out/tmp"

(cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_lockout/lockout.toml threshold --schematic \
    --at temp=-40,27,125 --out "$out/threshold") > "$out/sim.txt" 2>&1 \
    || { echo "study: signoff sim threshold failed, see $out/sim.txt" >&2; exit 1; }
grep "^threshold " "$out/sim.txt" || { echo "study: no run in $out/sim.txt" >&2; exit 1; }
if grep -q "^threshold .*ngspice" "$out/sim.txt"; then
    echo "study: a run stopped, see $out/sim.txt" >&2
    exit 1
fi
