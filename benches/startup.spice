pump start-up from a discharged rail with the logic from reset, then disable
.include board.spice
.include top_board.spice
.include ../build/stim/startup.spice

* BOARD
* Every capacitor starts discharged, and the logic comes out of reset with en rising at 0.5 us.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn=0
.ic v(xa.xhold.m2)=0 v(xa.xfly.m2)=0 v(xa.cfn_b)=0 v(xa.loadl)=0 v(xa.loadr)=0

.control
set num_threads=1
option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
* Bypass and these absolute tolerances cut the load time of each iteration by about a third. The time step
* keeps its default control (trtol 7): on the first 40 us of this run at tt, trtol=15 moved the CFN margin
* from -0.17 V to -0.36 V, while bypass and the tolerances alone gave -0.169 V against -0.174 V.
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.vneg) v(xa.cfn) v(xa.vnegp) v(xa.loadl) v(xa.loadr) i(v.xa.xsupply_p.vsrc)
+ i(l.xa.xpin_pvdd.lpin) i(l.xa.xpin_pvddp.lpin)
tran 0.2n 86u 0 5n
rusage time

* FINAL VALUE AND RISE TIME
* The final value is the mean of the last 10 us before disable at 80.5 us, and it counts only if the rail
* has settled: the mean of 60 to 70 us must lie within 0.5% of it. A single-pole rail whose true 90% time
* is just over the 150 us limit (time constant 65 us) moves 7.7% there, so a slow rise cannot pass for a
* settled one. The run fails when the test fails. A run cut to 56 us, with its windows at 40 to 50 us,
* failed this test at ss_hot and ff_cold (1.2%): the enable click still rings in the filters (34 kHz,
* time constant near 65 us) and its load current moves the rail by that much so soon.
meas tran final_v avg v(xa.vneg) from=70u to=80u
meas tran before_v avg v(xa.vneg) from=60u to=70u
let drift_pct = 100*abs(final_v - before_v)/abs(final_v)
echo "drift_pct = $&drift_pct"
if drift_pct > 0.5
  echo "startup: the rail is still moving, $&drift_pct % in the last 10 us"
  quit 1
end
let target_v = 0.9*final_v
meas tran t_cross when v(xa.vneg)=$&target_v fall=1
let t90_us = (t_cross - 0.5u)*1e6

* INRUSH AND FLYING CAPACITOR MARGIN
* peak_ma is the source current; chip_peak_ma is the current through both PVDD pins, which also holds the
* gate-charge spike of every pump edge that the board capacitor supplies.
meas tran ipeak min i(v.xa.xsupply_p.vsrc) from=0.5u to=80u
let peak_ma = -1e3*ipeak
let ichip = i(l.xa.xpin_pvdd.lpin) + i(l.xa.xpin_pvddp.lpin)
meas tran ichip_peak max ichip from=0.5u to=80u
let chip_peak_ma = 1e3*ichip_peak
let margin = v(xa.cfn) - v(xa.vnegp)
meas tran cfn_margin_v min margin from=0.5u to=86u

* CLICKS
* Enable moves the outputs by about PVDD/2 while the rail rises; disable must leave them quiet.
meas tran on_max max v(xa.loadl) from=0.5u to=80u
meas tran on_min min v(xa.loadl) from=0.5u to=80u
meas tran off_max_l max v(xa.loadl) from=80.5u to=86u
meas tran off_min_l min v(xa.loadl) from=80.5u to=86u
meas tran off_max_r max v(xa.loadr) from=80.5u to=86u
meas tran off_min_r min v(xa.loadr) from=80.5u to=86u
let click_l = 0.5*(off_max_l - off_min_l) + 0.5*abs(off_max_l + off_min_l)
let click_r = 0.5*(off_max_r - off_min_r) + 0.5*abs(off_max_r + off_min_r)
let click_v = 0.5*(click_l + click_r) + 0.5*abs(click_l - click_r)
let click_on_v = 0.5*(on_max - on_min) + 0.5*abs(on_max + on_min)

echo "t90_us = $&t90_us"
echo "final_v = $&final_v"
echo "peak_ma = $&peak_ma"
echo "chip_peak_ma = $&chip_peak_ma"
echo "cfn_margin_v = $&cfn_margin_v"
echo "click_v = $&click_v"
echo "click_on_v = $&click_on_v"
.endc
.end
