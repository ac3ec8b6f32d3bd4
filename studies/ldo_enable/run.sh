#!/usr/bin/env bash
# Power-up with EN tied to VIN, EN low and re-enable on the present schematic, at the corners of each case.
# usage: studies/ldo_enable/run.sh [FOLDER]    (default build/studies/ldo_enable)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_enable}" && cd "${1:-$root/build/studies/ldo_enable}" && pwd)
mkdir -p "$out/tmp"

# bench and the points that it runs at
cases=(
    "powerup:--corner ff --at temp=125 --at vdd=3.6"
    "enable_low_op:--corner ff --at temp=-40,125 --at vdd=3.6"
    "enable_low_op:--corner ss --at temp=-40 --at vdd=2.7"
    "enable_low_tran:--corner ff --at temp=-40 --at vdd=3.6"
    "enable_low_tran:--corner ss --at temp=-40 --at vdd=2.7"
    "reenable:--corner ss --at temp=-40 --at vdd=2.7"
)

: > "$out/sim.txt"
for entry in "${cases[@]}"; do
    bench=${entry%%:*}
    points=${entry#*:}
    # shellcheck disable=SC2086
    (cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_enable/enable.toml "$bench" --schematic $points) \
        >> "$out/sim.txt" 2>&1 || { echo "study: signoff sim $bench failed, see $out/sim.txt" >&2; exit 1; }
done
grep "^\(powerup\|enable_low_op\|enable_low_tran\|reenable\) " "$out/sim.txt" \
    || { echo "study: no run in $out/sim.txt" >&2; exit 1; }
