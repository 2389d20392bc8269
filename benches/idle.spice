idle power, both channels at 32 ticks into 32 ohm
.include board.spice
.include top_board.spice
.include ../build/stim/idle.spice

* BOARD
* Rails start near their settled values so that 30 us reach the end point.
.param vneg0={-vdd+0.06}
Xa pl0 pr0 off0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={vneg0}
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first step.
.ic v(xa.xhold.m2)={vneg0} v(xa.xfly.m2)=0 v(xa.cfn_b)={vneg0} v(xa.loadl)=0 v(xa.loadr)=0

.control
set num_threads=1
option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
* On the first 10 carriers of the idle run at tt, trtol=15 with bypass and these absolute tolerances took
* 13646 iterations against 24568 and 1.2 ms against 2.2 ms of load each, and moved the power by 0.05%.
option trtol=15 bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.vneg) v(xa.xsupply_p.src) v(xa.xsupply_d.src) i(v.xa.xsupply_p.vsrc) i(v.xa.xsupply_d.vsrc)
tran 0.2n 30u 0 5n
rusage time

* FIGURES
* Power is averaged over the last 16 carriers, long after the rails settled.
let ppvdd = -v(xa.xsupply_p.src)*i(v.xa.xsupply_p.vsrc)
let pdvdd = -v(xa.xsupply_d.src)*i(v.xa.xsupply_d.vsrc)
meas tran pvdd_w avg ppvdd from=19.58u to=30u
meas tran dvdd_w avg pdvdd from=19.58u to=30u
meas tran vneg_v avg v(xa.vneg) from=19.58u to=30u
let power_mw = 1e3*(pvdd_w + dvdd_w)
let pvdd_mw = 1e3*pvdd_w
let dvdd_mw = 1e3*dvdd_w
echo "power_mw = $&power_mw"
echo "pvdd_mw = $&pvdd_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "vneg_v = $&vneg_v"
.endc
.end
