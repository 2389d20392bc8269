third click attempt: the mute ramp of benches/ramp.spice with the switching faded in over 1024 carriers
* (stimulus from benches/ramp_fade.py; an experiment outside CI, doc/notes/mute_ramp.md)
.include board.spice
.include top_board.spice
.include ../build/stim/ramp_fade.spice

* BOARD
* Every capacitor starts discharged, and the logic comes out of reset with ramp high and en rising at
* 0.5 us. The pump starts at once; the left channel starts at 52.75 us and the right at 52.91 us.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn=0
.ic v(xa.xhold.m2)=0 v(xa.xfly.m2)=0 v(xa.cfn_b)=0 v(xa.loadl)=0 v(xa.loadr)=0

.csparam vdd_level={vdd}

.control
set num_threads=1
option klu
option reltol=3e-3
* As in the startup bench: bypass and these tolerances, with the default time-step control.
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.loadl) v(xa.loadr) v(xa.vneg) v(xa.pvdd) v(xa.outl) v(xa.outr) i(v.xa.xsupply_p.vsrc)
* The A-weighted click of a step peaks about 57 us after it, but the filter's ring (about 38 kHz, time
* constant near 64 us) put the peak 56 to 98 us after the start in 210 us runs at the four corners, so
* the run holds 117 us after the start.
tran 0.2n 800u 0 5n
rusage time

* RECORD FOR THE POST SCRIPT
wrdata click.txt v(xa.loadl) v(xa.loadr)

* READY
* Enable to the first edge of either output, which is the NMOS turning on at the start of a carrier.
let half = -0.5*vdd_level
meas tran left_on when v(xa.outl)=$&half fall=1
meas tran right_on when v(xa.outr)=$&half fall=1
let ready_us = (min(left_on, right_on) - 0.5u)*1e6
let right_after_ns = (right_on - left_on)*1e9

* RAIL AT THE START
* VNEG over the last microsecond before the start against its final value, and its movement over the
* 10 us before the start, which shows how far the rail still was from settled.
let start = left_on
let before_from = start - 1u
let early_from = start - 11u
let early_to = start - 10u
meas tran vneg_start_v avg v(xa.vneg) from=$&before_from to=$&start
meas tran vneg_early_v avg v(xa.vneg) from=$&early_from to=$&early_to
meas tran vneg_end_v avg v(xa.vneg) from=790u to=800u
meas tran pvdd_end_v avg v(xa.pvdd) from=790u to=800u
let rail_offset_mv = 0.5e3*(pvdd_end_v + vneg_end_v)
let vneg_settle_mv = 1e3*abs(vneg_start_v - vneg_early_v)
let vneg_step_mv = 1e3*(vneg_end_v - vneg_start_v)
meas tran ipeak min i(v.xa.xsupply_p.vsrc) from=0.5u to=800u
let peak_ma = -1e3*ipeak

echo "ready_us = $&ready_us"
echo "right_after_ns = $&right_after_ns"
echo "vneg_start_v = $&vneg_start_v"
echo "vneg_end_v = $&vneg_end_v"
echo "vneg_settle_mv = $&vneg_settle_mv"
echo "vneg_step_mv = $&vneg_step_mv"
echo "peak_ma = $&peak_ma"
echo "rail_offset_mv = $&rail_offset_mv"
.endc
.end
