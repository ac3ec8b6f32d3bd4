#!/usr/bin/env bash
# Layout studies, each patch in its own copy of the project, measured on the extracted netlist.
# usage: studies/ldo_layout/run.sh [FOLDER [STUDY ...]]    (default build/studies/ldo_layout, every study)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_layout}" && cd "${1:-$root/build/studies/ldo_layout}" && pwd)
mkdir -p "$out/tmp"
TMPDIR=$out/tmp make -C "$root" --no-print-directory setup > /dev/null

# patch and the benches that show its effect
studies=(
    "none:step"
    "narrow_cout:step"
    "first_order:step"
    "first_layout:step"
    "side_load:step"
)

chosen=("${@:2}")
for study in "${studies[@]}"; do
    name=${study%%:*}
    if [ ${#chosen[@]} -gt 0 ] && [[ ! " ${chosen[*]} " =~ " $name " ]]; then
        continue
    fi
    benches=${study#*:}
    copy=$out/$name
    rm -rf "$copy"
    mkdir -p "$copy"
    git -C "$root" ls-files -z | tar -C "$root" --null -T - -cf - | tar -C "$copy" -xf -
    if [ "$name" != none ]; then
        patch -p1 --forward --quiet -d "$copy" < "$root/studies/ldo_layout/$name.patch"
    fi
    mkdir -p "$copy/build/tmp"
    ln -s "$root/build/pylib" "$copy/build/pylib"
    # KLayout and signoff write fixed-named files into TMPDIR, so each copy has its own
    export TMPDIR=$copy/build/tmp
    make -C "$copy" --no-print-directory build/gds/ldo.gds > "$copy/make.txt" 2>&1 \
        || { echo "study: make failed in $copy, see make.txt" >&2; exit 1; }

    # signoff sim exits non-zero on a missed row, which is an expected result here
    status=0
    # shellcheck disable=SC2086
    (cd "$copy" && signoff sim signoff/ldo.toml $benches) > "$copy/sim.txt" 2>&1 || status=$?
    grep '^row ' "$copy/sim.txt" | sed "s/^/$name: /" \
        || { echo "study: no row in $copy/sim.txt (exit $status)" >&2; exit 1; }
done
