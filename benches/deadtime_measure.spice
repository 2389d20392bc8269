* Dead time at the output gates of both channels, from the gate of the device turning off crossing its
* threshold to the gate of the device turning on crossing its own, each threshold the gate voltage at
* 1 uA/um. The including deck runs the transient with these saves:
*   v(xa.xchip.xleft.pg) v(xa.xchip.xleft.ng) v(xa.xchip.xright.pg) v(xa.xchip.xright.ng) v(xa.pvdd)
*   v(xa.vneg) v(thgn) v(thgp) i(vth_dn) i(vth_dp)
* and sets dead_stop (the run), dead_first (the start of the left channel's carrier 0), dead_carriers (the
* carriers measured, from carrier 1) and each channel's PWM edge ticks in that carrier.
.csparam dt_stop={dead_stop}
.csparam dt_first={dead_first}
.csparam dt_carriers={dead_carriers}
.csparam dt_left_rise={dead_left_rise}
.csparam dt_left_fall={dead_left_fall}
.csparam dt_right_rise={dead_right_rise}
.csparam dt_right_fall={dead_right_fall}

* THRESHOLD DEVICES
* The drain sits at 2 PVDD, the voltage an off device blocks, which gives the lower threshold.
* The gates ramp slowly through the run, so the thresholds come from the same transient.
Vth_gn thgn 0 pwl(0 0 {dead_stop} 2)
Vth_dn thdn 0 {2*vdd}
Xth_n thdn thgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vth_gp thgp 0 pwl(0 0 {dead_stop} -2)
Vth_dp thdp 0 {-2*vdd}
Xth_p thdp thgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control

* THRESHOLDS AT 1 UA/UM
let vth_n = 0
let vth_p = 0
meas tran vth_n find v(thgn) when i(vth_dn)=-10u
meas tran vth_p find v(thgp) when i(vth_dp)=10u
if vth_n <= 0 or vth_p >= 0
  echo "deadtime: a threshold device did not reach 1 uA/um"
  quit 1
end
let thp = -vth_p
set thn = "$&vth_n"
set thp = "$&thp"
echo "vth_n_v = $thn"
echo "vth_p_v = $thp"

* DEAD TIME PER EDGE
* Each edge is searched from four ticks ahead of its PWM edge, and an overlap gives a negative interval.
let carrier = 1/1.536e6
let tick = carrier/64
let missed = 0
let shortest = 1
let longest = -1
foreach side left right
  let rise_tick = dt_{$side}_rise
  let fall_tick = dt_{$side}_fall
  let rise_min = 1
  let fall_min = 1
  let ng_on = v(xa.xchip.x{$side}.ng) - v(xa.vneg)
  let pg_on = v(xa.pvdd) - v(xa.xchip.x{$side}.pg)
  let k = 1
  while k <= dt_carriers
    let rise_from = dt_first + k*carrier + (rise_tick - 4)*tick
    let fall_from = dt_first + k*carrier + (fall_tick - 4)*tick
    let n_off = -1
    let p_on = -1
    let p_off = -1
    let n_on = -1
    meas tran n_off when ng_on=$thn fall=1 td=$&rise_from
    meas tran p_on when pg_on=$thp rise=1 td=$&rise_from
    meas tran p_off when pg_on=$thp fall=1 td=$&fall_from
    meas tran n_on when ng_on=$thn rise=1 td=$&fall_from
    if n_off > rise_from and p_on > rise_from and p_off > fall_from and n_on > fall_from
      let dead_rise = p_on - n_off
      let dead_fall = n_on - p_off
      if dead_rise < rise_min
        let rise_min = dead_rise
      end
      if dead_fall < fall_min
        let fall_min = dead_fall
      end
      if dead_rise > longest
        let longest = dead_rise
      end
      if dead_fall > longest
        let longest = dead_fall
      end
    else
      let missed = missed + 1
    end
    let k = k + 1
  end
  let rise_ns = rise_min*1e9
  let fall_ns = fall_min*1e9
  echo "{$side}_rise_ns = $&rise_ns"
  echo "{$side}_fall_ns = $&fall_ns"
  if rise_min < shortest
    let shortest = rise_min
  end
  if fall_min < shortest
    let shortest = fall_min
  end
end
if missed > 0
  echo "deadtime: $&missed carriers lost a gate edge"
  quit 1
end

* FIGURES
* The worst edge of either channel
let min_ns = shortest*1e9
let max_ns = longest*1e9
echo "min_ns = $&min_ns"
echo "max_ns = $&max_ns"
.endc
