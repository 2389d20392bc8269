PVDD up with DVDD 20 us late, shifter latches preset three ways
.include board.spice
.include top_board.spice
.include ../build/stim/sequence.spice

* BOARDS
* PVDD is up from the start and DVDD ramps from 20 us to 25 us, so the logic and every shifter input are
* undefined for 20 us. Board a presets every latch high, board b low, and board c requests all four
* pump switches at once with both channels enabled.
Xa pl0 pr0 off0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn=0 ddelay=20u
Xb pl1 pr1 off1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn=0 ddelay=20u
Xc pl2 pr2 off2 ck2 s0_2 s1_2 en_in top_board vp={vdd} vd={dvdd} vn=0 ddelay=20u
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first step.
.ic v(xa.xhold.m2)=0 v(xa.xfly.m2)=0 v(xa.cfn_b)=0 v(xa.loadl)=0 v(xa.loadr)=0
.ic v(xb.xhold.m2)=0 v(xb.xfly.m2)=0 v(xb.cfn_b)=0 v(xb.loadl)=0 v(xb.loadr)=0
.ic v(xc.xhold.m2)=0 v(xc.xfly.m2)=0 v(xc.cfn_b)=0 v(xc.loadl)=0 v(xc.loadr)=0

* LATCH PRESETS
.ic v(xa.xchip.xleft.xls_in.mid)={vdd} v(xa.xchip.xleft.xls_in.midb)=0 v(xa.xchip.xleft.xls_in.low)={vdd} v(xa.xchip.xleft.xls_in.lowb)=0
+ v(xa.xchip.xleft.xls_off.mid)={vdd} v(xa.xchip.xleft.xls_off.midb)=0 v(xa.xchip.xleft.xls_off.low)={vdd} v(xa.xchip.xleft.xls_off.lowb)=0
+ v(xa.xchip.xright.xls_in.mid)={vdd} v(xa.xchip.xright.xls_in.midb)=0 v(xa.xchip.xright.xls_in.low)={vdd} v(xa.xchip.xright.xls_in.lowb)=0
+ v(xa.xchip.xright.xls_off.mid)={vdd} v(xa.xchip.xright.xls_off.midb)=0 v(xa.xchip.xright.xls_off.low)={vdd} v(xa.xchip.xright.xls_off.lowb)=0
+ v(xa.xchip.xpump.xls1.mid)={vdd} v(xa.xchip.xpump.xls1.midb)=0 v(xa.xchip.xpump.xls1.low)={vdd} v(xa.xchip.xpump.xls1.lowb)=0
+ v(xa.xchip.xpump.xls2.mid)={vdd} v(xa.xchip.xpump.xls2.midb)=0 v(xa.xchip.xpump.xls2.low)={vdd} v(xa.xchip.xpump.xls2.lowb)=0
+ v(xa.xchip.xpump.xls3.mid)={vdd} v(xa.xchip.xpump.xls3.midb)=0 v(xa.xchip.xpump.xls3.low)={vdd} v(xa.xchip.xpump.xls3.lowb)=0
+ v(xa.xchip.xpump.xls4.mid)={vdd} v(xa.xchip.xpump.xls4.midb)=0 v(xa.xchip.xpump.xls4.low)={vdd} v(xa.xchip.xpump.xls4.lowb)=0
+ v(xa.xchip.xpump.xlsoft0.mid)={vdd} v(xa.xchip.xpump.xlsoft0.midb)=0 v(xa.xchip.xpump.xlsoft0.low)={vdd} v(xa.xchip.xpump.xlsoft0.lowb)=0
+ v(xa.xchip.xpump.xlsoft1.mid)={vdd} v(xa.xchip.xpump.xlsoft1.midb)=0 v(xa.xchip.xpump.xlsoft1.low)={vdd} v(xa.xchip.xpump.xlsoft1.lowb)=0
.ic v(xb.xchip.xleft.xls_in.mid)=0 v(xb.xchip.xleft.xls_in.midb)={vdd} v(xb.xchip.xleft.xls_in.low)=0 v(xb.xchip.xleft.xls_in.lowb)={vdd}
+ v(xb.xchip.xleft.xls_off.mid)=0 v(xb.xchip.xleft.xls_off.midb)={vdd} v(xb.xchip.xleft.xls_off.low)=0 v(xb.xchip.xleft.xls_off.lowb)={vdd}
+ v(xb.xchip.xright.xls_in.mid)=0 v(xb.xchip.xright.xls_in.midb)={vdd} v(xb.xchip.xright.xls_in.low)=0 v(xb.xchip.xright.xls_in.lowb)={vdd}
+ v(xb.xchip.xright.xls_off.mid)=0 v(xb.xchip.xright.xls_off.midb)={vdd} v(xb.xchip.xright.xls_off.low)=0 v(xb.xchip.xright.xls_off.lowb)={vdd}
+ v(xb.xchip.xpump.xls1.mid)=0 v(xb.xchip.xpump.xls1.midb)={vdd} v(xb.xchip.xpump.xls1.low)=0 v(xb.xchip.xpump.xls1.lowb)={vdd}
+ v(xb.xchip.xpump.xls2.mid)=0 v(xb.xchip.xpump.xls2.midb)={vdd} v(xb.xchip.xpump.xls2.low)=0 v(xb.xchip.xpump.xls2.lowb)={vdd}
+ v(xb.xchip.xpump.xls3.mid)=0 v(xb.xchip.xpump.xls3.midb)={vdd} v(xb.xchip.xpump.xls3.low)=0 v(xb.xchip.xpump.xls3.lowb)={vdd}
+ v(xb.xchip.xpump.xls4.mid)=0 v(xb.xchip.xpump.xls4.midb)={vdd} v(xb.xchip.xpump.xls4.low)=0 v(xb.xchip.xpump.xls4.lowb)={vdd}
+ v(xb.xchip.xpump.xlsoft0.mid)=0 v(xb.xchip.xpump.xlsoft0.midb)={vdd} v(xb.xchip.xpump.xlsoft0.low)=0 v(xb.xchip.xpump.xlsoft0.lowb)={vdd}
+ v(xb.xchip.xpump.xlsoft1.mid)=0 v(xb.xchip.xpump.xlsoft1.midb)={vdd} v(xb.xchip.xpump.xlsoft1.low)=0 v(xb.xchip.xpump.xlsoft1.lowb)={vdd}
.ic v(xc.xchip.xleft.xls_in.mid)=0 v(xc.xchip.xleft.xls_in.midb)={vdd} v(xc.xchip.xleft.xls_in.low)=0 v(xc.xchip.xleft.xls_in.lowb)={vdd}
+ v(xc.xchip.xleft.xls_off.mid)=0 v(xc.xchip.xleft.xls_off.midb)={vdd} v(xc.xchip.xleft.xls_off.low)=0 v(xc.xchip.xleft.xls_off.lowb)={vdd}
+ v(xc.xchip.xright.xls_in.mid)=0 v(xc.xchip.xright.xls_in.midb)={vdd} v(xc.xchip.xright.xls_in.low)=0 v(xc.xchip.xright.xls_in.lowb)={vdd}
+ v(xc.xchip.xright.xls_off.mid)=0 v(xc.xchip.xright.xls_off.midb)={vdd} v(xc.xchip.xright.xls_off.low)=0 v(xc.xchip.xright.xls_off.lowb)={vdd}
+ v(xc.xchip.xpump.xls1.mid)={vdd} v(xc.xchip.xpump.xls1.midb)=0 v(xc.xchip.xpump.xls1.low)={vdd} v(xc.xchip.xpump.xls1.lowb)=0
+ v(xc.xchip.xpump.xls2.mid)=0 v(xc.xchip.xpump.xls2.midb)={vdd} v(xc.xchip.xpump.xls2.low)=0 v(xc.xchip.xpump.xls2.lowb)={vdd}
+ v(xc.xchip.xpump.xls3.mid)=0 v(xc.xchip.xpump.xls3.midb)={vdd} v(xc.xchip.xpump.xls3.low)=0 v(xc.xchip.xpump.xls3.lowb)={vdd}
+ v(xc.xchip.xpump.xls4.mid)={vdd} v(xc.xchip.xpump.xls4.midb)=0 v(xc.xchip.xpump.xls4.low)={vdd} v(xc.xchip.xpump.xls4.lowb)=0
+ v(xc.xchip.xpump.xlsoft0.mid)={vdd} v(xc.xchip.xpump.xlsoft0.midb)=0 v(xc.xchip.xpump.xlsoft0.low)={vdd} v(xc.xchip.xpump.xlsoft0.lowb)=0
+ v(xc.xchip.xpump.xlsoft1.mid)={vdd} v(xc.xchip.xpump.xlsoft1.midb)=0 v(xc.xchip.xpump.xlsoft1.low)={vdd} v(xc.xchip.xpump.xlsoft1.lowb)=0

.control
set num_threads=1
option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
* Bypass and these absolute tolerances cut the load time of each iteration by about a third. The time step
* keeps its default control (trtol 7): on the first 40 us of this run at tt, trtol=15 moved the CFN margin
* from -0.17 V to -0.36 V, while bypass and the tolerances alone gave -0.169 V against -0.174 V.
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save i(v.xa.xsupply_p.vsrc) i(v.xb.xsupply_p.vsrc) i(v.xc.xsupply_p.vsrc) v(xa.vneg) v(xb.vneg) v(xc.vneg)
tran 0.2n 40u 0 5n
rusage time

* FIGURES
* The largest PVDD current of the three boards, before and after DVDD arrives
meas tran ia min i(v.xa.xsupply_p.vsrc) from=0.1u to=40u
meas tran ib min i(v.xb.xsupply_p.vsrc) from=0.1u to=40u
meas tran ic min i(v.xc.xsupply_p.vsrc) from=0.1u to=40u
meas tran ia_hold min i(v.xa.xsupply_p.vsrc) from=0.1u to=20u
meas tran ib_hold min i(v.xb.xsupply_p.vsrc) from=0.1u to=20u
meas tran ic_hold min i(v.xc.xsupply_p.vsrc) from=0.1u to=20u
let peak_a = -1e3*ia
let peak_b = -1e3*ib
let peak_c = -1e3*ic
let peak_ab = 0.5*(peak_a + peak_b) + 0.5*abs(peak_a - peak_b)
let peak_ma = 0.5*(peak_ab + peak_c) + 0.5*abs(peak_ab - peak_c)
let hold_a = -1e3*ia_hold
let hold_b = -1e3*ib_hold
let hold_c = -1e3*ic_hold
let hold_ab = 0.5*(hold_a + hold_b) + 0.5*abs(hold_a - hold_b)
let hold_ma = 0.5*(hold_ab + hold_c) + 0.5*abs(hold_ab - hold_c)
echo "peak_ma = $&peak_ma"
echo "hold_peak_ma = $&hold_ma"
echo "peak_a_ma = $&peak_a"
echo "peak_b_ma = $&peak_b"
echo "peak_c_ma = $&peak_c"
.endc
.end
