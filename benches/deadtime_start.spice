hd_chan dead time at the output gates in the first carriers after enable, VNEG still near ground
.include board.spice
.include top_board.spice
.include ../build/stim/deadtime_start.spice

* BOARD
* Every capacitor starts discharged and the logic comes out of reset enabled, both channels at 32 ticks.
* With VNEG near ground the shifters' rising edges come later than their falling ones (1.08 ns at tt), and
* this run shows what that does to the break-before-make.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn=0
.ic v(xa.xhold.m2)=0 v(xa.xfly.m2)=0 v(xa.cfn_b)=0 v(xa.loadl)=0 v(xa.loadr)=0

* EDGES
* The first enabled carrier starts at 666.4 ns, carrier 1 here. The left channel's edges are at ticks 16
* and 48, the right channel's at 32 and 64.
.param dead_stop=3.3u dead_first=15.36n dead_carriers=4
.param dead_left_rise=16 dead_left_fall=48 dead_right_rise=32 dead_right_fall=64

.control
set num_threads=1
option klu
option xmu=0.45
save v(xa.xchip.xleft.pg) v(xa.xchip.xleft.ng) v(xa.xchip.xright.pg) v(xa.xchip.xright.ng) v(xa.pvdd)
+ v(xa.vneg) v(thgn) v(thgp) i(vth_dn) i(vth_dp)
tran 0.1n 3.3u 0 1n
rusage time
meas tran vneg_end_v find v(xa.vneg) at=3.3u
echo "vneg_end_v = $&vneg_end_v"
.endc

.include deadtime_measure.spice
.end
