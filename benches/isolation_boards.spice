* Two boards of the mid-code steps from the settled idle state: on xl the left channel steps while the
* right idles, on xr the right steps while the left idles. Each idle channel is compared with its own edges
* in the two carriers before the step, which must repeat within 20 ps (doc/notes/isolation_ss_hot.md). The
* stimulus that the including deck names sets the step code.
Xl pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
Xr pl1 pr1 ol1 or1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
.ic v(xl.xhold.m2)={idle_hold} v(xl.xfly.m2)=0 v(xl.cfn_b)={idle_hold}
+ v(xl.loadl)={idle_load_l} v(xl.outl)={idle_out_l} v(xl.loadr)={idle_load_r} v(xl.outr)={idle_out_r}
.ic v(xr.xhold.m2)={idle_hold} v(xr.xfly.m2)=0 v(xr.cfn_b)={idle_hold}
+ v(xr.loadl)={idle_load_l} v(xr.outl)={idle_out_l} v(xr.loadr)={idle_load_r} v(xr.outr)={idle_out_r}

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

* RUN
* The step lands in carrier 3 (1.95 us). The stepped channel's filter current peaks about 9 us later and
* the idle channel's own current follows about 2 us after that, so the window reaches 15 us past the step.
* Default time-step control (doc/notes/simulator_options.md). xmu below 0.5 damps the trapezoidal rule a
* little: without it some runs stopped with "timestep too small" at the pump's PVDDP pin. The figure's
* numerical spread at tt is about 0.07 ns (0.25 to 0.32 ns over the integration settings tried).
option klu
option xmu=0.45
save v(xl.outl) v(xl.outr) v(xr.outl) v(xr.outr) i(l.xl.xfilter_l.lf) i(l.xr.xfilter_r.lf)
tran 0.1n 17u 0 1n
rusage time

* EDGE RECORDS
wrdata iso_idle_r.txt v(xl.outr)
wrdata iso_idle_l.txt v(xr.outl)

* STEPPED CHANNELS
* The stepped channel must really have moved, and its filter current peak must lie inside the window.
meas tran step_l_v avg v(xl.outl) from=14u to=17u
meas tran step_r_v avg v(xr.outr) from=14u to=17u
meas tran peak_l_at max_at i(l.xl.xfilter_l.lf) from=1.95u to=17u
meas tran peak_r_at max_at i(l.xr.xfilter_r.lf) from=1.95u to=17u
echo "stepped_l_v = $&step_l_v"
echo "stepped_r_v = $&step_r_v"
let peak_l_us = peak_l_at*1e6
let peak_r_us = peak_r_at*1e6
echo "peak_l_us = $&peak_l_us"
echo "peak_r_us = $&peak_r_us"
.endc
