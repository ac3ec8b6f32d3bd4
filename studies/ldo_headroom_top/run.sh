#!/usr/bin/env bash
# headroom_top attempts on the schematic, each patch in its own copy of the checkout
# usage: studies/ldo_headroom_top/run.sh [FOLDER [STUDY ...]]    (default build/studies/ldo_headroom_top, every study)
# a STUDY is a patch name, none, or faults (the project's faults on top of level_shift.patch)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_headroom_top}" && cd "${1:-$root/build/studies/ldo_headroom_top}" && pwd)

# patch and the benches of its full run. none sweeps the load where the row is missed to find the pass current that
# meets it; every other patch runs headroom at the missed points first.
full="headroom quiescent dc loop psrr noise step duty settle filter off powerup"
studies=(
    "none:$full"
    "min_load_six:headroom quiescent"
    "pass_four:headroom step"
    "pass_one:headroom step"
    "shift_alone:headroom quiescent"
    "level_shift:$full"
    "level_shift_no_cs:loop step"
)

chosen=("${@:2}")
wanted() {
    [ ${#chosen[@]} -eq 0 ] || [[ " ${chosen[*]} " =~ " $1 " ]]
}

fresh_copy() {
    rm -rf "$1"
    mkdir -p "$1"
    git -C "$root" ls-files -z | tar -C "$root" --null -T - -cf - | tar -C "$1" -xf -
}

for study in "${studies[@]}"; do
    name=${study%%:*}
    wanted "$name" || continue
    benches=${study#*:}
    copy=$out/$name
    fresh_copy "$copy"
    if [ "$name" != none ]; then
        patch -p1 --forward --quiet -d "$copy" < "$root/studies/ldo_headroom_top/$name.patch"
    fi
    mkdir -p "$copy/build/tmp"
    export TMPDIR=$copy/build/tmp

    loads=0,10u
    if [ "$name" = none ]; then
        loads=0,10u,20u,50u,100u,200u
    fi

    # signoff sim exits non-zero on a missed row, which is an expected result here
    status=0
    (cd "$copy" && signoff sim signoff/ldo.toml headroom -j 2 --schematic --corner ff,tt --at temp=125 \
        --at "iload=$loads" --out "$copy/points") > "$copy/points.txt" 2>&1 || status=$?
    grep '^headroom ' "$copy/points.txt" | sed "s/^/$name: /" \
        || { echo "study: no run in $copy/points.txt (exit $status)" >&2; exit 1; }

    if [ -n "$benches" ]; then
        status=0
        # shellcheck disable=SC2086
        (cd "$copy" && signoff sim signoff/ldo.toml $benches -j 2 --schematic --out "$copy/rows") \
            > "$copy/rows.txt" 2>&1 || status=$?
        grep '^row ' "$copy/rows.txt" | sed "s/^/$name: /" \
            || { echo "study: no row in $copy/rows.txt (exit $status)" >&2; exit 1; }
    fi
done

# the faults that change the schematic, each with the row that must catch it. fast_set_open changes only the layout.
# mirror_doubled's context holds the XMv1 line that level_shift.patch changes, hence the fuzz.
faults=(
    "comp_cap_quarter:loop"
    "mirror_doubled:quiescent"
    "cascode_gate_vin:headroom"
    "tail_halved:step"
)

wanted faults || exit 0
for fault in "${faults[@]}"; do
    name=${fault%%:*}
    bench=${fault#*:}
    copy=$out/fault_$name
    fresh_copy "$copy"
    patch -p1 --forward --quiet -d "$copy" < "$root/studies/ldo_headroom_top/level_shift.patch"
    patch -p1 --forward --quiet -F3 -d "$copy" < "$root/tests/faults/$name.patch"
    mkdir -p "$copy/build/tmp"
    export TMPDIR=$copy/build/tmp

    status=0
    (cd "$copy" && signoff sim signoff/ldo.toml "$bench" -j 2 --schematic --samples 0 --out "$copy/rows") \
        > "$copy/rows.txt" 2>&1 || status=$?
    grep '^row ' "$copy/rows.txt" | sed "s/^/level_shift+$name: /" \
        || { echo "study: no row in $copy/rows.txt (exit $status)" >&2; exit 1; }
done
