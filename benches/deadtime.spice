hd_chan dead time at the output gates over ten carriers
.include ../cells/hd_ls.spice
.include ../cells/hd_drv.spice
.include ../cells/hd_stage.spice
.include ../cells/hd_chan.spice
.include board.spice

.param tick = {1/1.536e6/64}

* BOARD SUPPLIES AND PINS
Xpvdd_src pvdd_b 0 board_supply volts={vdd}
Xdvdd_src dvdd_b 0 board_supply volts={dvdd}
Xpvdd_pin pvdd pvdd_b board_pin2
Xdvdd_pin dvdd dvdd_b board_pin
Xgnd_pin gnd 0 board_pin2

* VNEG STAND-IN
* A supply at -PVDD behind the hold capacitor stands in for the charge pump.
Xvneg_src vneg_b 0 board_supply volts={-vdd}
Xvneg_hold vneg_b 0 board_chold
Xvneg_pin vneg vneg_b board_pin

* PWM AND OFF
* off is high only at the operating point, so the filter starts discharged with no inductor current.
Vpwm pwm gnd pulse(0 {dvdd} {16*tick} 0.2n 0.2n {32*tick-0.2n} {64*tick})
Xpwm_buf pwm gnd gnd dvdd dvdd in sky130_fd_sc_hd__buf_4
Voff off_src gnd pwl(0 {dvdd} 2n {dvdd} 2.2n 0)
Xoff_buf off_src gnd gnd dvdd dvdd off sky130_fd_sc_hd__buf_4

* CHANNEL AND OUTPUT NETWORK
Xchan in off out dvdd pvdd vneg gnd hd_chan
Xfilter out load 0 board_filter
Xload load 0 board_earpiece

* THRESHOLD DEVICES
* The drain sits at 2 PVDD, the voltage an off device blocks, which gives the lower threshold.
Vth_gn thgn 0 0
Vth_dn thdn 0 {2*vdd}
Xth_n thdn thgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vth_gp thgp 0 0
Vth_dp thdp 0 {-2*vdd}
Xth_p thdp thgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(xchan.pg) v(xchan.ng) v(pvdd) v(vneg) i(vth_dn) i(vth_dp)

.control
set num_threads=1

* THRESHOLDS AT 1 UA/UM
dc vth_gn 0 2 10m
meas dc vth_n when i(vth_dn)=-10u
if vth_n > 0
  set thn = "$&vth_n"
else
  echo "deadtime: no NMOS threshold"
  quit 1
end
dc vth_gp 0 -2 -10m
meas dc vth_p when i(vth_dp)=10u
if vth_p < 0
  let thp = -vth_p
  set thp = "$&thp"
else
  echo "deadtime: no PMOS threshold"
  quit 1
end
echo "vth_n_v = $thn"
echo "vth_p_v = $thp"

* TEN CARRIERS
tran 0.1n 6.52u
rusage time
let ng_on = v(xchan.ng) - v(vneg)
let pg_on = v(pvdd) - v(xchan.pg)
let span = v(pvdd) - v(vneg)
meas tran span_low min span from=1.3u to=6.52u
meas tran span_high max span from=1.3u to=6.52u

* DEAD TIME PER EDGE
* Each edge is searched from its own PWM edge, and an overlap gives a negative interval.
let carrier = 1/1.536e6
let tick = carrier/64
let dead_min = 1
let dead_max = -1
let missed = 0
let k = 2
while k < 10
  let rise_from = k*carrier + 16*tick
  let fall_from = k*carrier + 48*tick
  let n_off = -1
  let p_on = -1
  let p_off = -1
  let n_on = -1
  meas tran n_off when ng_on=$thn fall=1 td=$&rise_from
  meas tran p_on when pg_on=$thp rise=1 td=$&rise_from
  meas tran p_off when pg_on=$thp fall=1 td=$&fall_from
  meas tran n_on when ng_on=$thn rise=1 td=$&fall_from
  if n_off > 0 and p_on > 0 and p_off > 0 and n_on > 0
    let dead_rise = p_on - n_off
    let dead_fall = n_on - p_off
    if dead_rise < dead_min
      let dead_min = dead_rise
    end
    if dead_fall < dead_min
      let dead_min = dead_fall
    end
    if dead_rise > dead_max
      let dead_max = dead_rise
    end
    if dead_fall > dead_max
      let dead_max = dead_fall
    end
  else
    let missed = missed + 1
  end
  let k = k + 1
end

if missed = 0
  let min_ns = dead_min*1e9
  let max_ns = dead_max*1e9
  echo "min_ns = $&min_ns"
  echo "max_ns = $&max_ns"
else
  echo "deadtime: $&missed carriers lost a gate edge"
  quit 1
end
.endc
.end
