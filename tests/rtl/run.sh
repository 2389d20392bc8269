#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/rtl"

# The edge package is linted with Verilator's stricter rules as well.
verilator --lint-only -Wall --quiet "$root/model/hd_pwm_edges.sv"
iverilog -g2012 -Wall -o "$root/build/rtl/hd_pwm_tb.vvp" "$root/model/hd_pwm_edges.sv" "$root/rtl/hd_pwm.sv" \
    "$root/tests/rtl/hd_pwm_tb.sv"
codes="+codes:$root/tests/cases/logic_tone_codes.txt"
cd "$root/build/rtl"

# -N turns the bench's $stop on failure into exit status 1.
if [ "$1" != "--report" ]; then
    exec vvp -N hd_pwm_tb.vvp "$codes"
fi

# signoff judges the printed figures, so a run that completes exits 0 even
# when checks fail, and only a run that stops short exits 1.
vvp -N hd_pwm_tb.vvp "$codes" > hd_pwm_tb.log || true
cat hd_pwm_tb.log
tail -n 1 hd_pwm_tb.log | grep -Eq '^[0-9]+ passed, [0-9]+ failed$'
