#!/usr/bin/env bash
# VREF to VOUT at 100 kHz at tt: schematic, extracted netlist, and a copy with the bias gates on a quiet source.
# usage: studies/ldo_vref/run.sh [FOLDER]    (default build/studies/ldo_vref)
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$(mkdir -p "${1:-$root/build/studies/ldo_vref}" && cd "${1:-$root/build/studies/ldo_vref}" && pwd)
mkdir -p "$out/tmp"
TMPDIR=$out/tmp make -C "$root" --no-print-directory build/gds/ldo.gds > "$out/make.txt" 2>&1 \
    || { echo "study: make failed, see $out/make.txt" >&2; exit 1; }

run() {
    local name=$1 folder=$2
    shift 2
    (cd "$folder" && TMPDIR=$out/tmp signoff sim studies/ldo_vref/vref.toml vref --corner tt "$@") \
        > "$out/$name.txt" 2>&1 || { echo "study: signoff sim failed, see $out/$name.txt" >&2; exit 1; }
    grep '^vref ' "$out/$name.txt" | sed "s/^/$name: /" \
        || { echo "study: no run in $out/$name.txt" >&2; exit 1; }
}

run schematic "$root" --schematic
run extracted "$root"

copy=$out/quiet_bias
rm -rf "$copy"
mkdir -p "$copy"
git -C "$root" ls-files -z | tar -C "$root" --null -T - -cf - | tar -C "$copy" -xf -
mkdir -p "$copy/studies"
cp -r "$root/studies/ldo_vref" "$copy/studies/"
patch -p1 --forward --quiet -d "$copy" < "$root/studies/ldo_vref/quiet_bias.patch"
run quiet_bias "$copy" --schematic
