#!/bin/sh
# Builds the logic images and records the logic outputs that the transistor benches replay.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
cases="$root/tests/cases"
mkdir -p "$root/build/cosim" "$root/build/stim"
sources="$root/rtl/hd_pwm.sv $root/benches/cosim/hd_pwm_cosim.sv"

# D_COSIM IMAGE
iverilog -g2012 -Wall -s hd_pwm_cosim -o "$root/build/cosim/hd_pwm_cosim.vvp" $sources

# RECORDERS
# The settled recorder serves benches that start with charged rails: the pump takes one
# carrier at 1/4 size and then runs at full size, as it does long after enable.
record_sources="$sources $root/benches/cosim/hd_pwm_record.sv"
iverilog -g2012 -s hd_pwm_record -o "$root/build/cosim/hd_pwm_record.vvp" $record_sources
iverilog -g2012 -s hd_pwm_record -Phd_pwm_record.SOFT_QUARTER_START=0 -Phd_pwm_record.SOFT_FULL_START=1 \
    -o "$root/build/cosim/hd_pwm_record_settled.vvp" $record_sources

record() {
    image=$1
    bench=$2
    shift 2
    vvp -N "$root/build/cosim/$image.vvp" +offset:16 "+out:$root/build/stim/$bench.spice" "$@" > "$root/build/stim/$bench.log"
}

# STIMULI
record hd_pwm_record_settled idle +stop_ns:30000 "+codes0:$cases/codes_idle.txt"
# The output record starts at 1320 ns, after the first whole carrier of both channels (the right one starts
# 16 ticks after the left), so that both switch from the first step: part of a carrier with a stage held
# off or low kicks the filter inductor, and the filter's ring (34 kHz, Q near 7) outlasts the run.
record hd_pwm_record_settled output +start_ns:1320 +stop_ns:32560 "+codes0:$cases/codes_full_positive.txt" \
    "+codes1:$cases/codes_full_negative.txt"
record hd_pwm_record_settled isolation +stop_ns:12400 "+codes0:$cases/codes_idle.txt" \
    "+codes1:$cases/codes_step_left.txt" "+codes2:$cases/codes_step_right.txt"
record hd_pwm_record_settled tone +stop_ns:196670 "+codes0:$cases/tone_6k_codes.txt"
record hd_pwm_record startup +stop_ns:90000 +enable_ns:500 +disable_ns:80500 \
    "+codes0:$cases/codes_idle.txt"
# PVDD order (design review case C1): the detector's output as recorded here is checked by the decks
# against the real detector, which must switch inside the same sample window.
record hd_pwm_record pvdd_late +stop_ns:80000 +enable_ns:500 +pvdd_low_ns:0 +pvdd_high_ns:42000 \
    "+codes0:$cases/codes_idle.txt"
record hd_pwm_record pvdd_drop +stop_ns:80000 +enable_ns:500 +pvdd_low_ns:34820 +pvdd_high_ns:42000 \
    "+codes0:$cases/codes_idle.txt"
record hd_pwm_record sequence +stop_ns:40000 "+codes0:$cases/codes_idle.txt" "+codes1:$cases/codes_idle.txt" \
    "+codes2:$cases/codes_idle.txt"
record hd_pwm_record_settled deadtime +stop_ns:7900 "+codes0:$cases/codes_idle.txt"
