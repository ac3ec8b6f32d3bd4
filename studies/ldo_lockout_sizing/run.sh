#!/usr/bin/env bash
# The lockout and start-up kick figures of scripts/sizing.py against the schematic, and the comparator stack alone,
# at tt.
# usage: studies/ldo_lockout_sizing/run.sh [FOLDER]    (default build/studies/ldo_lockout_sizing)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_lockout_sizing}" && cd "${1:-$root/build/studies/ldo_lockout_sizing}" && pwd)
mkdir -p "$out/tmp"

cases=(
    "threshold:--corner tt --at temp=27"
    "divider:--corner tt --at temp=27 --at vdd=3.6"
    "kick:--corner tt"
)

: > "$out/sim.txt"
for entry in "${cases[@]}"; do
    bench=${entry%%:*}
    points=${entry#*:}
    # shellcheck disable=SC2086
    (cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_lockout_sizing/sizing.toml "$bench" --schematic $points \
        --out "$out/$bench") >> "$out/sim.txt" 2>&1 \
        || { echo "study: signoff sim $bench failed, see $out/sim.txt" >&2; exit 1; }
done

# the comparator stack alone is a plain ngspice deck, because signoff runs only decks that place the cell
mkdir -p "$out/ztc"
kit=${PDK_ROOT:-/opt/pdk}
sed "s#\$PDK_ROOT#$kit#" "$root/tests/cases/spiceinit" > "$out/ztc/.spiceinit"
sed "s#\$PDK_ROOT#$kit#" "$root/studies/ldo_lockout_sizing/ztc.sp" > "$out/ztc/ztc.sp"
(cd "$out/ztc" && TMPDIR=$out/tmp ngspice -b ztc.sp) > "$out/ztc/run.log" 2>&1 \
    || { echo "study: ngspice ztc.sp failed, see $out/ztc/run.log" >&2; exit 1; }
grep -i "error" "$out/ztc/run.log" && { echo "study: ztc.sp reported an error, see $out/ztc/run.log" >&2; exit 1; }

grep "^\(threshold\|divider\|kick\) " "$out/sim.txt" || { echo "study: no run in $out/sim.txt" >&2; exit 1; }
grep "^\(trip_vgs\|ztc_vgs\|ztc_ua\) " "$out/ztc/run.log" || { echo "study: no figure in $out/ztc/run.log" >&2; exit 1; }
