#!/usr/bin/env bash
# usage: scripts/with_tmpdir.sh NAME COMMAND [ARGUMENT ...]
# Runs COMMAND with TMPDIR at a new folder build/tmp/NAME.XXXXXX and removes the folder afterwards.
# The kit's SG13_dev library writes its preprocessed PCell modules into TMPDIR under fixed names,
# so two KLayout runs that share one TMPDIR can delete each other's files.
set -euo pipefail

if [ $# -lt 2 ]; then
    echo "with_tmpdir: usage: $0 NAME COMMAND [ARGUMENT ...]" >&2
    exit 2
fi
name=$1
shift

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/tmp"
folder=$(mktemp -d "$root/build/tmp/$name.XXXXXX")
trap 'rm -rf "$folder"' EXIT
trap 'exit 129' HUP
trap 'exit 130' INT
trap 'exit 143' TERM

status=0
TMPDIR=$folder "$@" || status=$?
exit $status
