* One board of the isolation bench from the settled idle state, run 40 us past the step at 1.95 us. The
* including deck names the board Xb and picks its recorded logic: the left channel stepping, the right
* stepping, or neither. benches/isolation.py runs the three boards one after the other and compares each idle
* channel with the same channel of the board without the step.
.ic v(xb.xhold.m2)={idle_hold} v(xb.xfly.m2)=0 v(xb.cfn_b)={idle_hold}
+ v(xb.loadl)={idle_load_l} v(xb.outl)={idle_out_l} v(xb.loadr)={idle_load_r} v(xb.outr)={idle_out_r}

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

* RUN
* The stepped channel's filter current peaks about 9 us after the step and swings back near 24 us, and the
* idle edges move most 20 to 40 us after it. Default time-step control (doc/notes/simulator_options.md);
* xmu below 0.5 damps the trapezoidal rule, without which some runs stopped with "timestep too small" at
* the pump's PVDDP pin.
option klu
option xmu=0.45
save v(xb.outl) v(xb.outr) v(xb.loadl) v(xb.loadr)
tran 0.1n 42u 0 1n
rusage time
wrdata iso_out.txt v(xb.outl) v(xb.outr)

* LOADS AT THE END
meas tran end_l_v avg v(xb.loadl) from=39u to=42u
meas tran end_r_v avg v(xb.loadr) from=39u to=42u
echo "end_l_v = $&end_l_v"
echo "end_r_v = $&end_r_v"
.endc
