#!/usr/bin/env bash
# Compensation runs on the schematic of commit 13d22a9, where the patches of this study apply, each in its own copy.
# usage: studies/ldo_compensation/run.sh [FOLDER]    (default build/studies/ldo_compensation)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_compensation}" && cd "${1:-$root/build/studies/ldo_compensation}" && pwd)
commit=13d22a9

# the fault patch is the one of that commit, which quarters C_C alone
studies=(
    "none:"
    "cc_28u:studies/ldo_compensation/cc_28u.patch"
    "comp_cap_quarter:tests/faults/comp_cap_quarter.patch"
    "cm_1pf:studies/ldo_compensation/cm_1pf.patch"
)

for study in "${studies[@]}"; do
    name=${study%%:*}
    patch_file=${study#*:}
    copy=$out/$name
    rm -rf "$copy"
    mkdir -p "$copy/build/tmp"
    git -C "$root" archive "$commit" | tar -x -C "$copy"
    case $patch_file in
        "") ;;
        tests/*) patch -p1 --forward --quiet -d "$copy" < "$copy/$patch_file" ;;
        *) patch -p1 --forward --quiet -d "$copy" < "$root/$patch_file" ;;
    esac

    # signoff sim exits non-zero on a missed row, which is an expected result here
    status=0
    (cd "$copy" && TMPDIR=$copy/build/tmp signoff sim signoff/ldo.toml loop psrr --schematic --samples 0) \
        > "$copy/sim.txt" 2>&1 || status=$?
    grep '^row ' "$copy/sim.txt" | sed "s/^/$name: /" \
        || { echo "study: no row in $copy/sim.txt (exit $status)" >&2; exit 1; }
done
