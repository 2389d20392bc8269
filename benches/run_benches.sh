#!/bin/sh
# Runs every bench at every corner through signoff sim, side by side on the machine's cores, one
# ngspice thread a run and one run folder a bench and corner. Each run's figures print as it ends.
# Usage: benches/run_benches.sh CONFIG OUT "CORNER ..." BENCH ...
set -u
if [ $# -lt 4 ]; then
    echo "usage: $0 CONFIG OUT \"CORNER ...\" BENCH ..." >&2
    exit 2
fi
config=$1
out=$2
corners=$3
shift 3
[ -f "$config" ] || { echo "run_benches: no configuration $config" >&2; exit 2; }
jobs=${JOBS:-$(nproc)}
mkdir -p "$out"

for corner in $corners; do
    for bench in "$@"; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -L 1 sh -c '
    folder="$0/$2_$3"
    signoff sim "$1" "$2" --corner "$3" --samples 0 --out "$folder" > "$folder.log" 2>&1
    status=$?
    grep -v "^$" "$folder.log"
    if [ $status -ne 0 ]; then
        echo "run_benches: $2 at $3 failed, see $folder.log"
        exit 1
    fi' "$out" "$config"
