#!/usr/bin/env bash
# Room across the output-side load and its cascode, and the loop gain, on the present schematic at ff, 125 C.
# usage: studies/ldo_load_cascode/run.sh [FOLDER]    (default build/studies/ldo_load_cascode)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_load_cascode}" && cd "${1:-$root/build/studies/ldo_load_cascode}" && pwd)
mkdir -p "$out/tmp"

status=0
(cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_load_cascode/cascode.toml cascode loop --schematic \
    --corner ff --at iload=0,10u,2m --at vdd=2.7,3.6 --at temp=125) > "$out/sim.txt" 2>&1 || status=$?
grep '^\(cascode\|loop\) ' "$out/sim.txt" \
    || { echo "study: no run in $out/sim.txt (exit $status)" >&2; exit 1; }
exit $status
