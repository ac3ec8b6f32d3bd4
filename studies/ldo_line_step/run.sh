#!/usr/bin/env bash
# The line_step row's points on the present schematic and extracted netlist, and VIN stepped between 3.6 and 2.7 V
# with 1 us and 10 us edges on the schematic, at every corner, -40 and 125 C.
# usage: studies/ldo_line_step/run.sh [FOLDER]    (default build/studies/ldo_line_step)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_line_step}" && cd "${1:-$root/build/studies/ldo_line_step}" && pwd)
mkdir -p "$out/tmp"
TMPDIR=$out/tmp make -C "$root" --no-print-directory build/gds/ldo.gds > "$out/make.txt" 2>&1 \
    || { echo "study: make failed, see $out/make.txt" >&2; exit 1; }

run() {
    local name=$1
    shift
    (cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_line_step/line_step.toml "$@" --out "$out/$name") \
        > "$out/$name.txt" 2>&1 || { echo "study: signoff sim failed, see $out/$name.txt" >&2; exit 1; }
    grep "^$1 " "$out/$name.txt" | sed "s/^/$name: /" || { echo "study: no run in $out/$name.txt" >&2; exit 1; }
}

run row_schematic line_step --schematic
run row_extracted line_step
run full_range full_range --schematic
