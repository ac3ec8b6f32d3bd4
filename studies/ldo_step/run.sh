#!/usr/bin/env bash
# Load step without a boost on the schematic of commit 6f85d4d, with and without C_V, each in its own copy.
# usage: studies/ldo_step/run.sh [FOLDER]    (default build/studies/ldo_step)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_step}" && cd "${1:-$root/build/studies/ldo_step}" && pwd)
commit=6f85d4d

for name in none no_vc_cap; do
    copy=$out/$name
    rm -rf "$copy"
    mkdir -p "$copy/build/tmp"
    git -C "$root" archive "$commit" | tar -x -C "$copy"
    # the deck and its configuration are the present ones of this folder
    mkdir -p "$copy/studies/ldo_step"
    cp "$root/studies/ldo_step/step.sp" "$root/studies/ldo_step/step.toml" "$copy/studies/ldo_step/"
    if [ "$name" != none ]; then
        patch -p1 --forward --quiet -d "$copy" < "$root/studies/ldo_step/$name.patch"
    fi

    # signoff sim exits non-zero on a missed row, which is an expected result here
    status=0
    (cd "$copy" && TMPDIR=$copy/build/tmp signoff sim studies/ldo_step/step.toml step --schematic) \
        > "$copy/sim.txt" 2>&1 || status=$?
    grep '^step ' "$copy/sim.txt" | sed "s/^/$name: /" \
        || { echo "study: no step run in $copy/sim.txt (exit $status)" >&2; exit 1; }
done
