#!/usr/bin/env bash
# VIN stepped between 3.6 and 2.7 V with 1 us and 10 us edges on the present schematic, at every corner, -40 and 125 C.
# usage: studies/ldo_line_step/run.sh [FOLDER]    (default build/studies/ldo_line_step)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_line_step}" && cd "${1:-$root/build/studies/ldo_line_step}" && pwd)
mkdir -p "$out/tmp"

# signoff sim exits non-zero on the study's missed stretch row, which is an expected result here
status=0
(cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_line_step/line_step.toml line_step --schematic --out "$out/sim") \
    > "$out/sim.txt" 2>&1 || status=$?
grep '^line_step ' "$out/sim.txt" \
    || { echo "study: no run in $out/sim.txt (exit $status)" >&2; exit 1; }
