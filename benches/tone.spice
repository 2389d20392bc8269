whole circuit with the PWM logic, a 6 kHz tone at -1.5 dBFS, right channel inverted
.include board.spice
.include top_board.spice
.include ../build/stim/tone.spice

* BOARD
* The tone starts at zero phase, so the outputs start at 0 V with the rail settled.
.param vneg0={-vdd+0.08}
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
save v(xa.loadl) v(xa.loadr) v(xa.xear_l.mid) v(xa.xear_r.mid) v(xa.pwm_l) v(xa.vneg)
* One tone period after 30 us of settling
tran 0.2n 196.67u 0 5n
rusage time

* RECORD FOR THE POST SCRIPT
* Voltages across the 32 ohm parts of the earpieces, and the left PWM input for the carrier.
let load_l = v(xa.loadl) - v(xa.xear_l.mid)
let load_r = v(xa.loadr) - v(xa.xear_r.mid)
let pwm_l = v(xa.pwm_l)
wrdata tone.txt load_l load_r pwm_l
meas tran vneg_v avg v(xa.vneg) from=30u to=196.67u
echo "vneg_v = $&vneg_v"
.endc
.end
