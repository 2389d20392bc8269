idle power, both channels at 32 ticks into 32 ohm
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/idle.spice

* BOARD
* The settled idle state (benches/settled.spice)
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
.ic v(xa.xhold.m2)={idle_hold} v(xa.xfly.m2)=0 v(xa.cfn_b)={idle_hold}
+ v(xa.loadl)={idle_load_l} v(xa.outl)={idle_out_l} v(xa.loadr)={idle_load_r} v(xa.outr)={idle_out_r}

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
* On the first 10 carriers of the idle run at tt, trtol=15 with bypass and these absolute tolerances took
* 13646 iterations against 24568 and 1.2 ms against 2.2 ms of load each, and moved the power by 0.05%.
option trtol=15 bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.vneg) v(xa.xsupply_p.src) v(xa.xsupply_d.src) i(v.xa.xsupply_p.vsrc) i(v.xa.xsupply_d.vsrc)
* 18 carriers
let carrier = 1/1.536e6
let stop = 18*carrier
let from = 2*carrier
tran 0.2n $&stop 0 5n
rusage time

* FIGURES
* Power is averaged over the last 16 carriers.
let ppvdd = -v(xa.xsupply_p.src)*i(v.xa.xsupply_p.vsrc)
let pdvdd = -v(xa.xsupply_d.src)*i(v.xa.xsupply_d.vsrc)
meas tran pvdd_w avg ppvdd from=$&from to=$&stop
meas tran dvdd_w avg pdvdd from=$&from to=$&stop
meas tran vneg_v avg v(xa.vneg) from=$&from to=$&stop
let power_mw = 1e3*(pvdd_w + dvdd_w)
let pvdd_mw = 1e3*pvdd_w
let dvdd_mw = 1e3*dvdd_w
echo "power_mw = $&power_mw"
echo "pvdd_mw = $&pvdd_mw"
echo "dvdd_mw = $&dvdd_mw"
echo "vneg_v = $&vneg_v"
.endc
.end
