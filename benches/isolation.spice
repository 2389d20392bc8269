isolation between channels, each stepping 32 to 59 ticks against a run without the step
.include board.spice
.include top_board.spice
.include ../build/stim/isolation.spice

* BOARDS
.param vneg0={-vdd+0.06}
Xa pl0 pr0 off0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={vneg0}
Xb pl1 pr1 off1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={vneg0}
Xc pl2 pr2 off2 ck2 s0_2 s1_2 en_in top_board vp={vdd} vd={dvdd} vn={vneg0}
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first step.
.ic v(xa.xhold.m2)={vneg0} v(xa.xfly.m2)=0 v(xa.cfn_b)={vneg0} v(xa.loadl)=0 v(xa.loadr)=0
.ic v(xb.xhold.m2)={vneg0} v(xb.xfly.m2)=0 v(xb.cfn_b)={vneg0} v(xb.loadl)=0 v(xb.loadr)=0
.ic v(xc.xhold.m2)={vneg0} v(xc.xfly.m2)=0 v(xc.cfn_b)={vneg0} v(xc.loadl)=0 v(xc.loadr)=0

.control
set num_threads=1
option klu
save v(xa.outl) v(xa.outr) v(xb.outr) v(xc.outl) v(xb.outl) v(xc.outr)
tran 0.1n 12.4u 0 1n
rusage time

* EDGE RECORDS
* The step lands near 5.2 us. The post script compares every idle edge after 3 us with its twin.
wrdata iso_base_l.txt v(xa.outl)
wrdata iso_base_r.txt v(xa.outr)
wrdata iso_step_r.txt v(xb.outr)
wrdata iso_step_l.txt v(xc.outl)

* The stepped channels must really have moved.
meas tran step_l_duty avg v(xb.outl) from=9u to=12.4u
meas tran step_r_duty avg v(xc.outr) from=9u to=12.4u
echo "stepped_l_v = $&step_l_duty"
echo "stepped_r_v = $&step_r_duty"
.endc
.end
