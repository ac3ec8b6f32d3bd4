#!/usr/bin/env bash
# A brown-out on the present schematic: VIN dips from the corner's supply to 1.5 or 1.9 V for 20 us with 1 us edges, EN tied to
# VIN and FAST_SET low, at every corner and at -40 and 125 C.
# usage: studies/ldo_brownout/run.sh [FOLDER]    (default build/studies/ldo_brownout)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_brownout}" && cd "${1:-$root/build/studies/ldo_brownout}" && pwd)
mkdir -p "$out/tmp"

(cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_lockout/lockout.toml brownout --schematic \
    --at temp=-40,125 --at low=1.5,1.9 --out "$out/brownout") > "$out/sim.txt" 2>&1 \
    || { echo "study: signoff sim brownout failed, see $out/sim.txt" >&2; exit 1; }
grep "^brownout " "$out/sim.txt" || { echo "study: no run in $out/sim.txt" >&2; exit 1; }
if grep -q "^brownout .*ngspice" "$out/sim.txt"; then
    echo "study: a run stopped, see $out/sim.txt" >&2
    exit 1
fi
