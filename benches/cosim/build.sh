#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/cosim"
iverilog -g2012 -Wall -o "$root/build/cosim/hd_pwm_cosim.vvp" \
    "$root/rtl/hd_pwm.sv" "$root/benches/cosim/hd_pwm_cosim.sv"
