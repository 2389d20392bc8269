#!/bin/sh
# Runs every bench at every corner through signoff sim, side by side on the machine's cores, one
# ngspice thread a run and one run folder a bench and corner. Each run's figures print as it ends, and
# the rows that signoff sim reported missed, and the runs that gave no figure, follow as one table.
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
        rm -f "$out/${bench}_$corner.log" "$out/${bench}_$corner.status"
    done
done

# RUNS
for corner in $corners; do
    for bench in "$@"; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -L 1 sh -c '
    folder="$0/$2_$3"
    signoff sim "$1" "$2" --corner "$3" --samples 0 --out "$folder" > "$folder.log" 2>&1
    status=$?
    echo "$status" > "$folder.status"
    grep -v "^$" "$folder.log"
    [ $status -eq 0 ] || echo "run_benches: $2 at $3 exited $status, see $folder.log"' "$out" "$config"

# MISSES
# signoff sim prints "row NAME, missed: ..." for a row that misses; a run that exits non-zero with no
# such line gave no figure for its rows.
misses=0
table=""
for corner in $corners; do
    for bench in "$@"; do
        log="$out/${bench}_$corner.log"
        status=$(cat "$out/${bench}_$corner.status" 2>/dev/null || echo "none")
        rows=$(grep "^row .*, missed" "$log" 2>/dev/null | sed 's/^row //')
        if [ -n "$rows" ]; then
            table="$table$(printf '%s\n' "$rows" | sed "s#^#| $bench | $corner | #; s#\$# |#")
"
            misses=$((misses + $(printf '%s\n' "$rows" | wc -l)))
        elif [ "$status" != "0" ]; then
            table="$table| $bench | $corner | no figure: exit $status, see $log |
"
            misses=$((misses + 1))
        fi
    done
done
echo
if [ "$misses" -eq 0 ]; then
    echo "run_benches: every row met and every run gave its figures ($config, $corners)"
    exit 0
fi
echo "run_benches: $misses misses ($config, $corners)"
echo "| Bench | Corner | Row, figure and limit |"
echo "| --- | --- | --- |"
printf '%s' "$table"
exit 1
