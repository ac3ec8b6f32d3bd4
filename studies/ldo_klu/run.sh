#!/usr/bin/env bash
# KLU against ngspice's default solver on the extracted regulator, every bench at one corner.
# usage: studies/ldo_klu/run.sh [FOLDER]    (default build/studies/ldo_klu; cores from CORES, default 0,1)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_klu}" && cd "${1:-$root/build/studies/ldo_klu}" && pwd)
cores=${CORES:-0,1}
make -C "$root" --no-print-directory setup > /dev/null
benches="dc quiescent noise filter loop psrr headroom settle step duty"

for solver in klu default; do
    copy=$out/$solver
    rm -rf "$copy"
    mkdir -p "$copy/build/tmp"
    git -C "$root" ls-files -z | tar -C "$root" --null -T - -cf - | tar -C "$copy" -xf -
    if [ "$solver" = default ]; then
        patch -p1 --forward --quiet -d "$copy" < "$root/studies/ldo_klu/default_solver.patch"
    fi
    ln -s "$root/build/pylib" "$copy/build/pylib"
    TMPDIR=$copy/build/tmp make -C "$copy" --no-print-directory build/gds/ldo.gds > "$copy/make.txt" 2>&1 \
        || { echo "study: make failed in $copy, see make.txt" >&2; exit 1; }

    # signoff sim exits non-zero on a missed row (headroom_top is open), which is an expected result here.
    # ss, 125 C, 2.7 V for every bench, and the cold settle run, whose EN-low operating point is the slowest
    # shellcheck disable=SC2086
    (cd "$copy" && TMPDIR=$copy/build/tmp taskset -c "$cores" signoff sim signoff/ldo.toml $benches \
        --corner ss --at temp=125 --at vdd=2.7 --samples 0 --out build/warm) > "$copy/warm.txt" 2>&1 || true
    (cd "$copy" && TMPDIR=$copy/build/tmp taskset -c "$cores" signoff sim signoff/ldo.toml settle \
        --corner ss --at temp=-40 --at vdd=2.7 --out build/cold) > "$copy/cold.txt" 2>&1 || true
    for run in warm cold; do
        grep -q '^Not a sign-off' "$copy/$run.txt" && [ -s "$copy/build/$run/spec/values.csv" ] \
            || { echo "study: signoff sim did not finish in $copy, see $run.txt" >&2; exit 1; }
    done
done

# figures, then the CPU time of every run on one core at a time
for run in warm cold; do
    echo "== figures, $run: default solver against KLU"
    python3 "$root/studies/ldo_klu/compare.py" "$out/default/build/$run/spec/values.csv" \
        "$out/klu/build/$run/spec/values.csv" --floor step_ripple=0.01 || true
done
for solver in default klu; do
    for run in warm cold; do
        echo "== CPU time, $solver, $run"
        python3 "$root/scripts/ci_time.py" "$out/$solver/build/$run/spec" --scratch "$out/time/$solver-$run" \
            --cores "$cores"
    done
done
