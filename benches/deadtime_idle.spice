hd_chan dead time at the output gates over ten carriers at 32 ticks, inside hd_top with the pump running
.include board.spice
.include top_board.spice
.include ../build/stim/deadtime_idle.spice

* BOARD
* Both channels idle at 32 ticks with the pump running from a pre-charged rail; the left channel is measured.
.param vneg0={-vdd+0.06}
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={vneg0}
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first step.
.ic v(xa.xhold.m2)={vneg0} v(xa.xfly.m2)=0 v(xa.cfn_b)={vneg0} v(xa.loadl)=0 v(xa.loadr)=0

* THRESHOLD DEVICES
* The drain sits at 2 PVDD, the voltage an off device blocks, which gives the lower threshold.
* The gates ramp slowly through the run, so the thresholds come from the same transient.
Vth_gn thgn 0 pwl(0 0 7.9u 2)
Vth_dn thdn 0 {2*vdd}
Xth_n thdn thgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vth_gp thgp 0 pwl(0 0 7.9u -2)
Vth_dp thdp 0 {-2*vdd}
Xth_p thdp thgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(xa.xchip.xleft.pg) v(xa.xchip.xleft.ng) v(xa.pvdd) v(xa.vneg) v(thgn) v(thgp) i(vth_dn) i(vth_dp)

.control
set num_threads=1

* TEN CARRIERS
option klu
* xmu below 0.5 damps the trapezoidal rule a little. With pure trapezoidal steps, mismatch sample 11 at tt
* rang numerically from the first step and crawled at femtosecond steps (100 ps in 20 s); with xmu = 0.45
* it ran in 3.4 minutes, and the nominal run at tt moved from 1.139 and 1.247 ns to 1.129 and 1.235 ns.
option xmu=0.45
tran 0.1n 7.9u 0 1n
rusage time

* THRESHOLDS AT 1 UA/UM
meas tran vth_n find v(thgn) when i(vth_dn)=-10u
if vth_n > 0
  set thn = "$&vth_n"
else
  echo "deadtime: no NMOS threshold"
  quit 1
end
meas tran vth_p find v(thgp) when i(vth_dp)=10u
if vth_p < 0
  let thp = -vth_p
  set thp = "$&thp"
else
  echo "deadtime: no PMOS threshold"
  quit 1
end
echo "vth_n_v = $thn"
echo "vth_p_v = $thp"

let ng_on = v(xa.xchip.xleft.ng) - v(xa.vneg)
let pg_on = v(xa.pvdd) - v(xa.xchip.xleft.pg)
let span = v(xa.pvdd) - v(xa.vneg)
meas tran span_low min span from=2u to=7.9u
meas tran span_high max span from=2u to=7.9u

* DEAD TIME PER EDGE
* Each edge is searched from four ticks ahead of its own PWM edge, and an overlap gives a negative interval.
* The recorded logic starts its first enabled carrier at 666.4 ns, so carrier k starts at 15.36 ns + k carriers.
let carrier = 1/1.536e6
let tick = carrier/64
let first = 15.36n
let dead_min = 1
let dead_max = -1
let missed = 0
let k = 2
while k < 12
  let rise_from = first + k*carrier + 12*tick
  let fall_from = first + k*carrier + 44*tick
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
