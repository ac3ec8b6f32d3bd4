#!/usr/bin/env bash
# Ratio error of cap_array_large with and without the dummy row, each in its own copy of the project.
# usage: studies/cap_dummy_row/run.sh [FOLDER]    (default build/studies/cap_dummy_row)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/cap_dummy_row}" && cd "${1:-$root/build/studies/cap_dummy_row}" && pwd)

for variant in with_dummy_row without_dummy_row; do
    copy=$out/$variant
    rm -rf "$copy"
    mkdir -p "$copy"
    git -C "$root" ls-files -z | tar -C "$root" --null -T - -cf - | tar -C "$copy" -xf -

    # reuse the installed laygo2 to avoid a second install from the registry
    if [ -f "$root/build/pylib/.installed" ]; then
        mkdir -p "$copy/build"
        cp -a "$root/build/pylib" "$copy/build/pylib"
    fi

    if [ "$variant" = without_dummy_row ]; then
        patch -p1 --forward --quiet -d "$copy" < "$root/studies/cap_dummy_row/no_dummy_row.patch"
    fi

    # KLayout and signoff write fixed-named files into TMPDIR, so each copy has its own
    mkdir -p "$copy/build/tmp"
    export TMPDIR=$copy/build/tmp
    make -C "$copy" > "$copy/make.log" 2>&1 || { echo "study: make failed in $copy, see make.log" >&2; exit 1; }
    # signoff sim exits non-zero on a missed row, which is an expected result here
    status=0
    (cd "$copy" && signoff sim signoff/primitives.toml caps --corner tt) > "$copy/caps.txt" 2>&1 || status=$?
    row=$(grep '^row cap_ratio, \(met\|missed\):' "$copy/caps.txt") \
        || { echo "study: no cap_ratio row in $copy/caps.txt (exit $status)" >&2; exit 1; }
    if [ "$status" -ne 0 ] && [[ "$row" != "row cap_ratio, missed:"* ]]; then
        echo "study: signoff sim exited with $status in $copy, see caps.txt" >&2
        exit 1
    fi
    echo "$variant: $row"
done
