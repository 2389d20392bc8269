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
# carrier at 1/4 size and then runs at full size, and with ramp high the channels start in the first
# carrier, as they do long after enable.
record_sources="$sources $root/benches/cosim/hd_pwm_record.sv"
iverilog -g2012 -s hd_pwm_record -o "$root/build/cosim/hd_pwm_record.vvp" $record_sources
iverilog -g2012 -s hd_pwm_record -Phd_pwm_record.SOFT_QUARTER_START=0 -Phd_pwm_record.SOFT_FULL_START=1 \
    -Phd_pwm_record.READY_CARRIERS=0 -o "$root/build/cosim/hd_pwm_record_settled.vvp" $record_sources

# The benches of the specification's rows run with ramp low, the channels switching from enable. A bench
# that wants the mute ramp passes +ramp:1, which comes first on the line and so wins.
record() {
    image=$1
    bench=$2
    shift 2
    vvp -N "$root/build/cosim/$image.vvp" +offset:16 "+out:$root/build/stim/$bench.spice" "$@" +ramp:0 \
        > "$root/build/stim/$bench.log"
}

# STIMULI
# The short benches start from the settled state of their board (benches/settled.spice), taken at the
# carrier boundary where these records start, 1320 ns into the logic. By then both channels have run one
# whole carrier, so each stage switches from the first step: part of a carrier with a stage held off kicks
# the filter inductor, and the filter's ring (34 kHz, Q near 7) outlasts every run.
settled() {
    bench=$1
    stop_ns=$2
    shift 2
    record hd_pwm_record_settled "$bench" +start_ns:1320 "+stop_ns:$stop_ns" "$@"
}
settled settle 19600 "+codes0:$cases/codes_idle.txt" "+codes1:$cases/codes_full_positive.txt" \
    "+codes2:$cases/codes_full_negative.txt" "+codes3:$cases/codes_split_full.txt"
settled output 15700 "+codes0:$cases/codes_full_positive.txt" "+codes1:$cases/codes_full_negative.txt"
settled idle 11800 "+codes0:$cases/codes_idle.txt"
settled deadtime 2700 "+codes0:$cases/codes_split_full.txt"
# The isolation bench's boards: left steps, right steps, neither, for 40 us past the step
settled isolation 42100 "+codes0:$cases/codes_step_left.txt" "+codes1:$cases/codes_step_right.txt" \
    "+codes2:$cases/codes_idle.txt"
for step in 48 16; do
    settled "isolation_$step" 17100 "+codes0:$cases/codes_step${step}_left.txt" \
        "+codes1:$cases/codes_step${step}_right.txt"
done
record hd_pwm_record_settled deadtime_idle +stop_ns:7900 "+codes0:$cases/codes_idle.txt"
record hd_pwm_record deadtime_start +stop_ns:3300 "+codes0:$cases/codes_idle.txt"
settled tone 84700 "+codes0:$cases/tone_12k_codes.txt"
# The model's step boards take their code pairs from model/steps.py, which the model bench reads too.
python3 "$root/model/steps.py" codes "$root/build/stim" > /dev/null
settled model_steps 6300 "+codes0:$root/build/stim/model_steps_low.txt" \
    "+codes1:$root/build/stim/model_steps_high.txt"
record hd_pwm_record startup +stop_ns:86000 +enable_ns:500 +disable_ns:80500 \
    "+codes0:$cases/codes_idle.txt"
# Mute ramp: enable from reset with discharged rails, and disable from the settled idle state
record hd_pwm_record ramp +ramp:1 +stop_ns:170000 +enable_ns:500 "+codes0:$cases/codes_idle.txt"
settled ramp_off 160000 +ramp:1 +disable_ns:3320 +steady:1 "+codes0:$cases/codes_idle.txt" \
    "+codes1:$cases/codes_idle.txt"
# PVDD order (design review case C1): the detector's output as recorded here is checked by the decks
# against the real detector, which must switch inside the same sample window.
record hd_pwm_record pvdd_late +stop_ns:80000 +enable_ns:500 +pvdd_low_ns:0 +pvdd_high_ns:42000 \
    "+codes0:$cases/codes_idle.txt"
record hd_pwm_record pvdd_drop +stop_ns:80000 +enable_ns:500 +pvdd_low_ns:34820 +pvdd_high_ns:42000 \
    "+codes0:$cases/codes_idle.txt"
# The power-on reset holds the logic until DVDD is up, as in the codec (design review finding R16).
record hd_pwm_record sequence +stop_ns:15000 +reset_ns:10500 "+codes0:$cases/codes_idle.txt" \
    "+codes1:$cases/codes_idle.txt" "+codes2:$cases/codes_idle.txt"
# PVDD held below the detector's trip and then above it (design review finding R23)
record hd_pwm_record low_pvdd +stop_ns:74000 +enable_ns:500 +pvdd_low_ns:0 +pvdd_high_ns:20500 \
    "+codes0:$cases/codes_idle.txt"
