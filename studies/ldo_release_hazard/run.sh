#!/usr/bin/env bash
# Timestep-too-small stops where the regulator starts: how often ngspice stops, and what changes the rate.
# Part 1 sweeps VIN slowly on the schematic (the lockout's threshold deck, ff, 27 C) with the top of the sweep moved
# in 24 steps of 6.67 us, under KLU with xmu 0.4 and the default reltol, which stops more often than the sign-off
# options and so shows differences with fewer runs. Part 2 runs the pulsed cold start of the settle bench on the
# extracted netlist at ff, -40 C, 2.7 V with EN's rise moved in 24 steps of 37 ns, under the sign-off options, once
# with KLU and once with the default solver.
# usage: studies/ldo_release_hazard/run.sh [FOLDER] [JOBS]    (default build/studies/ldo_release_hazard, 4 jobs)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_release_hazard}" && cd "${1:-$root/build/studies/ldo_release_hazard}" && pwd)
jobs=${2:-4}
here=$root/studies/ldo_release_hazard
mkdir -p "$out/tmp"

# render the decks through signoff, so that they carry the kit's corner libraries and the project's .spiceinit
(cd "$root" && TMPDIR=$out/tmp signoff sim studies/ldo_lockout/lockout.toml threshold --schematic --corner ff \
    --at temp=27 --out "$out/threshold") > "$out/threshold.txt" 2>&1 || true
(cd "$root" && TMPDIR=$out/tmp signoff sim signoff/ldo.toml settle --corner ff --at temp=-40 --at vdd=2.7 \
    --out "$out/settle") > "$out/settle.txt" 2>&1 || true
threshold=$(ls -d "$out"/threshold/spec/threshold/*/ | head -1)
settle=$(ls -d "$out"/settle/spec/settle/*/ | head -1)
[ -f "$threshold/run.sp" ] || { echo "study: no threshold deck, see $out/threshold.txt" >&2; exit 1; }
[ -f "$settle/run.sp" ] || { echo "study: no settle deck, see $out/settle.txt" >&2; exit 1; }

# case NAME CELLS OPTIONS KIND: writes 24 decks and runs them; prints how many stopped
case_() {
    local name=$1 cells=$2 options=$3 kind=$4 k
    mkdir -p "$out/$name"
    cp "$out/threshold/spice/.spiceinit" "$out/$name/"
    cp "$cells" "$out/$name/cells.spice"
    for k in $(seq 0 23); do
        python3 "$here/deck.py" "$kind" "$k" "$options" < "$([ "$kind" = settle ] && echo "$settle" || echo "$threshold")run.sp" \
            > "$out/$name/run$k.sp"
    done
    # ngspice exits non-zero on a stopped run, which is what is counted here
    (cd "$out/$name" && ls run*.sp | xargs -P "$jobs" -I{} sh -c 'ngspice -b {} > {}.log 2>&1') || true
    local stopped
    stopped=$(cd "$out/$name" && grep -l "Timestep too small" run*.log | sed 's/\.sp\.log//' | tr '\n' ' ' || true)
    echo "$name: $(echo $stopped | wc -w) of 24 stopped ${stopped:+($stopped)}"
}

python3 "$here/cells.py" "$threshold/cells.spice" "$out"
case_ threshold_klu "$threshold/cells.spice" "klu xmu=0.4" threshold
case_ threshold_sparse "$threshold/cells.spice" "sparse xmu=0.4" threshold
case_ lockout_alone "$out/cells_lockout_alone.spice" "klu xmu=0.4" threshold
case_ lockout_unused "$out/cells_lockout_unused.spice" "klu xmu=0.4" threshold
case_ en_step "$out/cells_lockout_unused.spice" "klu xmu=0.4" en_step
case_ settle_klu "$settle/cells.spice" "klu xmu=0.45 reltol=1e-5" settle
case_ settle_sparse "$settle/cells.spice" "sparse xmu=0.45 reltol=1e-5" settle
