#!/bin/sh
set -eu

cd "$(dirname "$0")/../.."
config=benches/crossings/crossings.toml
out=build/crossings
benches="${CROSSING_BENCHES:-pump_start drv pump nov pdet ls hold hold_chan}"
if [ "$#" -gt 0 ]; then
  corners="$*"
else
  corners="slow_cold fast_hot_low pvdd_low dvdd_low ss_hot_pvdd_low ss_hot_dvdd_low ff_cold_pvdd_low ff_cold_dvdd_low ss_passive_low ff_passive_high ss_passive_low_1v65 ff_passive_high_1v65"
fi

# JOBS
# One signoff sim a bench and corner, two at once, each in its own folder. signoff fixes the seed
# (seed=1) and --samples 0 leaves mismatch out.
mkdir -p "$out/runs"
jobs="$out/jobs.txt"
: > "$jobs"
for bench in $benches; do
  for corner in $corners; do
    echo "$bench $corner" >> "$jobs"
  done
done

export out config
xargs -P 2 -n 2 sh -c '
  folder="$out/runs/$0/$1"
  mkdir -p "$folder"
  status=0
  /usr/bin/time -f "%U %S %e" -o "$folder.time" \
    signoff sim "$config" "$0" --corner "$1" --samples 0 -j 1 --out "$folder" \
    > "$folder.log" 2>&1 || status=$?
  echo "$status" > "$folder.rc"
  echo "$0 $1: exit $status, $(cut -d" " -f1 "$folder.time") s user"
' < "$jobs"

# RESULTS
python3 benches/crossings/collect.py "$out" "$jobs"
