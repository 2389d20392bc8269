mute ramp on disable from the settled idle state, both channels at mid code
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/ramp_off.spice

* BOARDS
* Both start from the settled idle state (benches/settled.spice). On board a en falls at 2 us, the left
* channel and the pump stop at 2.60 us and the right channel at 2.76 us, each at its own carrier boundary.
* Board b runs on, and the click is that of the difference, so the settled table's small start error,
* which rings the filters far longer than this run, cancels.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
Xb pl1 pr1 ol1 or1 ck1 s0_1 s1_1 en_steady top_board vp={vdd} vd={dvdd} vn={idle_hold}
.ic v(xa.xhold.m2)={idle_hold} v(xa.xfly.m2)=0 v(xa.cfn_b)={idle_hold}
+ v(xa.loadl)={idle_load_l} v(xa.outl)={idle_out_l} v(xa.loadr)={idle_load_r} v(xa.outr)={idle_out_r}
.ic v(xb.xhold.m2)={idle_hold} v(xb.xfly.m2)=0 v(xb.cfn_b)={idle_hold}
+ v(xb.loadl)={idle_load_l} v(xb.outl)={idle_out_l} v(xb.loadr)={idle_load_r} v(xb.outr)={idle_out_r}

.csparam vdd_level={vdd}

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

option klu
option reltol=3e-3
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.loadl) v(xa.loadr) v(xa.outl) v(xa.outr) v(xb.loadl) v(xb.loadr)
* The disable's A-weighted click peaks 60 to 100 us later, with the reference board's ring in it.
tran 0.2n 160u 0 5n
rusage time

* RECORD FOR THE POST SCRIPT
wrdata click.txt v(xa.loadl) v(xa.loadr) v(xb.loadl) v(xb.loadr)

* Each output must be still after its channel has stopped.
let half = -0.5*vdd_level
meas tran left_last when v(xa.outl)=$&half fall=1 td=2.3u
meas tran right_last when v(xa.outr)=$&half fall=1 td=2.45u
meas tran out_l_end_v avg v(xa.outl) from=150u to=160u
meas tran out_r_end_v avg v(xa.outr) from=150u to=160u
echo "out_l_end_v = $&out_l_end_v"
echo "out_r_end_v = $&out_r_end_v"
.endc
.end
