#!/usr/bin/env bash
# Load-step boost studies, each patch in its own copy of the project.
# usage: studies/ldo_boost/run.sh [FOLDER]    (default build/studies/ldo_boost)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_boost}" && cd "${1:-$root/build/studies/ldo_boost}" && pwd)

# patch and the benches that show its effect
studies=(
    "none:step duty psrr settle"
    "no_cancel:psrr"
    "attempt2:duty dc"
    "vcp_cap:settle"
    "pass_200u:step"
    "tail_ten:step duty"
    "cc_quarter:loop"
)

for study in "${studies[@]}"; do
    name=${study%%:*}
    benches=${study#*:}
    copy=$out/$name
    rm -rf "$copy"
    mkdir -p "$copy"
    git -C "$root" ls-files -z | tar -C "$root" --null -T - -cf - | tar -C "$copy" -xf -
    if [ "$name" != none ]; then
        patch -p1 --forward --quiet -d "$copy" < "$root/studies/ldo_boost/$name.patch"
    fi

    mkdir -p "$copy/build/tmp"

    # signoff sim exits non-zero on a missed row, which is an expected result here
    status=0
    # shellcheck disable=SC2086
    (cd "$copy" && TMPDIR=$copy/build/tmp signoff sim signoff/ldo.toml $benches --schematic --samples 0) \
        > "$copy/sim.txt" 2>&1 || status=$?
    grep '^row ' "$copy/sim.txt" | sed "s/^/$name: /" \
        || { echo "study: no row in $copy/sim.txt (exit $status)" >&2; exit 1; }
done
