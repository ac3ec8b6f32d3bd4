#!/usr/bin/env bash
# A block's shortest bench at the crossings of studies/crossings/corners.toml, on the extracted layout of this checkout.
# usage: studies/crossings/run.sh primitives|ldo [FOLDER]
#        (default build/studies/crossings/BLOCK; cores from CORES, default 0,1)
# Exits 1 when a row is missed at a crossing, after every crossing has run.
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
block=${1:-}
case $block in
    primitives) benches="pair mirror caps string" ;;
    ldo) benches="headroom" ;;
    *) echo "usage: $0 primitives|ldo [FOLDER]" >&2; exit 2 ;;
esac
out=$(mkdir -p "${2:-$root/build/studies/crossings/$block}" && cd "${2:-$root/build/studies/crossings/$block}" && pwd)
cores=${CORES:-0,1}
mkdir -p "$out/tmp"

TMPDIR=$out/tmp make -C "$root" --no-print-directory layout > "$out/make.txt" 2>&1 \
    || { echo "study: make failed, see $out/make.txt" >&2; exit 1; }

# each crossing runs at its own temperature alone, because --at replaces the rows' temperature sweeps
crossings=$(python3 -c '
import sys, tomllib
with open(sys.argv[1], "rb") as file:
    for corner in tomllib.load(file)["corner"]:
        print(corner["name"], corner["temp"])
' "$root/studies/crossings/corners.toml")

missed=0
while read -r corner temp; do
    log=$out/$corner.txt
    status=0
    # shellcheck disable=SC2086
    (cd "$root" && TMPDIR=$out/tmp taskset -c "$cores" signoff sim "studies/crossings/$block.toml" $benches \
        --corner "$corner" --at "temp=$temp" -j 2 --out "$out/$corner") > "$log" 2>&1 || status=$?

    # a missed row is a result, anything else that stops a run is an error
    grep -q '^Not a sign-off' "$log" && [ -s "$out/$corner/spec/values.csv" ] \
        || { echo "study: signoff sim did not finish at $corner (exit $status), see $log" >&2; exit 1; }
    rows=$(grep '^row ' "$log") || { echo "study: no row at $corner, see $log" >&2; exit 1; }
    if grep -q '^row [a-z0-9_]*, missed' <<< "$rows"; then
        missed=1
    elif [ "$status" -ne 0 ]; then
        echo "study: signoff sim exited with $status at $corner and missed no row, see $log" >&2
        exit 1
    fi
    sed "s/^/$corner: /" <<< "$rows"
done <<< "$crossings"

exit $missed
