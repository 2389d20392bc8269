#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/rtl"
iverilog -g2012 -Wall -o "$root/build/rtl/hd_pwm_tb.vvp" "$root/rtl/hd_pwm.sv" "$root/tests/rtl/hd_pwm_tb.sv"
cd "$root/build/rtl"

# -N turns the bench's $stop on failure into exit status 1.
if [ "$1" != "--report" ]; then
    exec vvp -N hd_pwm_tb.vvp
fi

# signoff judges the printed figures, so a run that completes exits 0 even
# when checks fail, and only a run that stops short exits 1.
vvp -N hd_pwm_tb.vvp > hd_pwm_tb.log || true
cat hd_pwm_tb.log
tail -n 1 hd_pwm_tb.log | grep -Eq '^[0-9]+ passed, [0-9]+ failed$'
