hd_chan dead time at the output gates under load, left channel at 59 ticks and right at 5, inside hd_top
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/deadtime.spice

* BOARD
* The settled split state of the output run: each channel carries its load current through both of its
* edges, so one edge of each is hard (the body diode conducts through the dead time, then the other device
* turns on across the whole span) and the other is soft. The left channel's rising edge and the right
* channel's falling edge are the hard ones.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={split_hold}
.ic v(xa.xhold.m2)={split_hold} v(xa.xfly.m2)=0 v(xa.cfn_b)={split_hold}
+ v(xa.loadl)={split_load_l} v(xa.outl)={split_out_l} v(xa.loadr)={split_load_r} v(xa.outr)={split_out_r}

* EDGES
* The left channel's carrier 0 starts 2.56 ns before the record. At 59 ticks its edges are at ticks 3 and
* 62, and the right channel's at 5 ticks fall at 46 and 51 of the left carrier. Carrier 0 starts from the
* operating point and is left out.
.param dead_stop=2.604u dead_first=-2.56n dead_carriers=3
.param dead_left_rise=3 dead_left_fall=62 dead_right_rise=46 dead_right_fall=51
* Device voltages from carrier 1 on (benches/device_volts.spice)
.param volt_from=651n

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

* FOUR CARRIERS
* Default time-step control, because the figure is edge timing (doc/notes/simulator_options.md).
option klu
* xmu below 0.5 damps the trapezoidal rule a little. With pure trapezoidal steps, mismatch sample 11 at tt
* rang numerically from the first step and crawled at femtosecond steps.
option xmu=0.45
save v(xa.xchip.xleft.pg) v(xa.xchip.xleft.ng) v(xa.xchip.xright.pg) v(xa.xchip.xright.ng) v(xa.pvdd)
+ v(xa.vneg) v(thgn) v(thgp) i(vth_dn) i(vth_dp) v(xa.outl) v(xa.outr)
set volt_boards = ( xa )
tran 0.1n 2.604u 0 1n
rusage time
meas tran out_l_v avg v(xa.outl) from=651n to=2.604u
meas tran out_r_v avg v(xa.outr) from=651n to=2.604u
echo "out_l_v = $&out_l_v"
echo "out_r_v = $&out_r_v"
.endc

.include deadtime_measure.spice
.include device_volts.spice
.end
