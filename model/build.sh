#!/bin/sh
# Builds the behavioural model with Verilator into build/model/. Its real-number processes integrate
# with blocking assignments inside their clocked blocks, so BLKSEQ is off.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/model"
mkdir -p "$out"
verilator --cc --exe --build -O3 -j 2 -Wall -Wno-DECLFILENAME -Wno-PROCASSINIT -Wno-UNUSEDSIGNAL -Wno-BLKSEQ \
    --top-module hd_model_top --Mdir "$out/obj" -o hd_model \
    "$root/rtl/hd_pwm.sv" "$root/model/hd_channel_model.sv" "$root/model/hd_rail_model.sv" \
    "$root/model/hd_model_top.sv" "$root/model/hd_model_main.cpp" > "$out/build.log" 2>&1 || {
    cat "$out/build.log" >&2
    exit 1
}
echo "model: build/model/obj/hd_model"
