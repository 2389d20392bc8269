whole circuit with the PWM logic, a 12 kHz tone at -1.5 dBFS, right channel inverted
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/tone.spice

* BOARD
* The rails start settled at idle and the filters at the tone's own steady state. The switch node carries
* 0.710 of half the span at 12 kHz (-1.5 dBFS, full scale 59 ticks), at 2.12 degrees of phase at time 0:
* the record starts 0.75 carrier plus 2.56 ns after the time of the first code. The filter and earpiece then
* put 0.0520 V a volt of it on the load, less, and 81.3 mA a volt through the inductor. The earpiece
* inductor starts at the DC current instead, and its 0.6 us time constant ends that error early.
.param tone_sw={0.70993*(vdd - idle_hold)/2}
.param tone_load={-0.052001*tone_sw}
.param tone_out={tone_load + 0.3*0.081346*tone_sw}
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
.ic v(xa.xhold.m2)={idle_hold} v(xa.xfly.m2)=0 v(xa.cfn_b)={idle_hold}
+ v(xa.loadl)={tone_load} v(xa.outl)={tone_out} v(xa.loadr)={-tone_load} v(xa.outr)={-tone_out}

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
save v(xa.loadl) v(xa.loadr) v(xa.xear_l.mid) v(xa.xear_r.mid) v(xa.pwm_l) v(xa.vneg)
* One tone period, 128 carriers, after two
let carrier = 1/1.536e6
let stop = 130*carrier
tran 0.2n $&stop 0 5n
rusage time

* RECORD FOR THE POST SCRIPT
* Voltages across the 32 ohm parts of the earpieces, and the left PWM input for the carrier.
let load_l = v(xa.loadl) - v(xa.xear_l.mid)
let load_r = v(xa.loadr) - v(xa.xear_r.mid)
let pwm_l = v(xa.pwm_l)
wrdata tone.txt load_l load_r pwm_l
let from = 2*carrier
meas tran vneg_v avg v(xa.vneg) from=$&from to=$&stop
echo "vneg_v = $&vneg_v"
.endc
.end
