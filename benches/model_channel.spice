hd_chan edge delays, dead times, on-resistances, body-diode drop and switch-node capacitance for the behavioural model
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/deadtime.spice

* BOARD
* The loaded board of the dead-time bench: left channel at 59 ticks and right at 5, so that each output
* device carries its load current and each edge type is seen once hard and once soft.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={split_hold}
.ic v(xa.xhold.m2)={split_hold} v(xa.xfly.m2)=0 v(xa.cfn_b)={split_hold}
+ v(xa.loadl)={split_load_l} v(xa.outl)={split_out_l} v(xa.loadr)={split_load_r} v(xa.outr)={split_out_r}

* THRESHOLD DEVICES
* Each gate threshold is the gate voltage at 1 uA/um with the drain at 2 PVDD, as in the dead-time bench.
Vth_gn thgn 0 pwl(0 0 2.604u 2)
Vth_dn thdn 0 {2*vdd}
Xth_n thdn thgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vth_gp thgp 0 pwl(0 0 2.604u -2)
Vth_dp thdp 0 {-2*vdd}
Xth_p thdp thgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

* Default time-step control, because the figures are edge timing
option klu
option xmu=0.45
save v(xa.xchip.xleft.pg) v(xa.xchip.xleft.ng) v(xa.xchip.xright.pg) v(xa.xchip.xright.ng) v(xa.pvdd)
+ v(xa.vneg) v(thgn) v(thgp) i(vth_dn) i(vth_dp) v(xa.outl) v(xa.outr) i(l.xa.xpin_outl.lpin)
+ i(l.xa.xpin_outr.lpin)
tran 0.1n 2.604u 0 1n
rusage time

* THRESHOLDS
let vth_n = 0
let vth_p = 0
meas tran vth_n find v(thgn) when i(vth_dn)=-10u
meas tran vth_p find v(thgp) when i(vth_dp)=10u
if vth_n <= 0 or vth_p >= 0
  echo "model_channel: a threshold device did not reach 1 uA/um"
  quit 1
end
let thp = -vth_p
set thn = "$&vth_n"
set thp = "$&thp"

* EDGES
* Left carrier k starts at k carriers less 2.56 ns. At 59 ticks the left channel's PWM rises at tick 3
* and falls at tick 62, and the right channel's at 5 ticks rises at tick 46 and falls at 51. Carrier 0
* starts from the operating point and is left out. The PWM sources ramp from the tick time.
let carrier = 1/1.536e6
let tick = carrier/64
let first = -2.56e-9
let count = 0
let rise_delay = 0
let rise_dead = 0
let fall_delay = 0
let fall_dead = 0
let diode_sum = 0
let switch_rise = 0
let switch_fall = 0
let hard_left = 1
foreach side left right
  if hard_left > 0.5
    let rise_tick = 3
    let fall_tick = 62
  else
    let rise_tick = 46
    let fall_tick = 51
  end
  let ng_on = v(xa.xchip.x{$side}.ng) - v(xa.vneg)
  let pg_on = v(xa.pvdd) - v(xa.xchip.x{$side}.pg)
  let k = 1
  while k <= 3
    let rise_at = first + k*carrier + rise_tick*tick
    let fall_at = first + k*carrier + fall_tick*tick
    let rise_from = rise_at - 4*tick
    let fall_from = fall_at - 4*tick
    let n_off = -1
    let p_on = -1
    let p_off = -1
    let n_on = -1
    meas tran n_off when ng_on=$thn fall=1 td=$&rise_from
    meas tran p_on when pg_on=$thp rise=1 td=$&rise_from
    meas tran p_off when pg_on=$thp fall=1 td=$&fall_from
    meas tran n_on when ng_on=$thn rise=1 td=$&fall_from
    if n_off < rise_at or p_on < n_off or p_off < fall_at or n_on < p_off
      echo "model_channel: carrier $&k of the $side channel lost a gate edge"
      quit 1
    end
    let rise_delay = rise_delay + n_off - rise_at
    let rise_dead = rise_dead + p_on - n_off
    let fall_delay = fall_delay + p_off - fall_at
    let fall_dead = fall_dead + n_on - p_off
    let count = count + 1

    * BODY DIODE
    * The hard edges: the left rising edge, its current out of the node on the NMOS body diode below
    * VNEG, and the right falling edge, its current into the node on the PMOS body diode above PVDD
    if hard_left > 0.5
      let beyond = v(xa.vneg) - v(xa.outl)
      meas tran diode avg beyond from=$&n_off to=$&p_on
    else
      let beyond = v(xa.outr) - v(xa.pvdd)
      meas tran diode avg beyond from=$&p_off to=$&n_on
    end
    let diode_sum = diode_sum + diode

    * SWITCH NODE
    * The soft edges, the left falling one and the right rising one, where the inductor current alone
    * slews the out pad through the dead time. The capacitance is the charge from the out pin between
    * 20% and 80% of the rail-to-rail swing over the voltage between. The 20% point can come a few tens
    * of picoseconds before the gate reaches its threshold, and the window is kept as it is.
    if hard_left > 0.5
      let pad = v(xa.outl)
      let pin = i(l.xa.xpin_outl.lpin)
      let soft_at = fall_at
      let soft_from = fall_from
      let soft_end = n_on
    else
      let pad = v(xa.outr)
      let pin = i(l.xa.xpin_outr.lpin)
      let soft_at = rise_at
      let soft_from = rise_from
      let soft_end = p_on
    end
    let rail_p = -1
    let rail_n = 1
    meas tran rail_p find v(xa.pvdd) at=$&soft_at
    meas tran rail_n find v(xa.vneg) at=$&soft_at
    let low = rail_n + 0.2*(rail_p - rail_n)
    let high = rail_n + 0.8*(rail_p - rail_n)
    let swing_from = -1
    let swing_to = -1
    if hard_left > 0.5
      meas tran swing_from when pad=$&high fall=1 td=$&soft_from
      meas tran swing_to when pad=$&low fall=1 td=$&soft_from
    else
      meas tran swing_from when pad=$&low rise=1 td=$&soft_from
      meas tran swing_to when pad=$&high rise=1 td=$&soft_from
    end
    if rail_p <= 0 or rail_n >= 0 or swing_from < soft_at or swing_from >= soft_end
      echo "model_channel: the soft edge of carrier $&k of the $side channel did not start its swing"
      quit 1
    end
    * An edge that has not reached 80% when the other device turns on is measured up to that point.
    if swing_to < swing_from or swing_to > soft_end
      echo "model_channel: the soft edge of carrier $&k of the $side channel did not finish its swing in the dead time"
      let swing_to = soft_end
    end
    let pad_from = 0
    let pad_to = 0
    let charge = 0
    meas tran pad_from find pad at=$&swing_from
    meas tran pad_to find pad at=$&swing_to
    meas tran charge integ pin from=$&swing_from to=$&swing_to
    if charge*(pad_to - pad_from) <= 0
      echo "model_channel: no charge measured on the soft edge of carrier $&k of the $side channel"
      quit 1
    end
    let switch_c = charge/(pad_to - pad_from)
    if hard_left > 0.5
      let switch_fall = switch_fall + switch_c
    else
      let switch_rise = switch_rise + switch_c
    end
    let k = k + 1
  end
  let hard_left = 0
end

* ON-RESISTANCES
* The left PMOS from tick 12 to 54 of carriers 1 to 3 and the right NMOS from tick 56 to tick 40 of the next
* carrier, over carriers 1 and 2, each as the mean pad voltage over the mean out-pin current.
let out_l = -i(l.xa.xpin_outl.lpin)
let out_r = i(l.xa.xpin_outr.lpin)
let drop_p = v(xa.pvdd) - v(xa.outl)
let drop_n = v(xa.outr) - v(xa.vneg)
let sum_vp = 0
let sum_ip = 0
let sum_vn = 0
let sum_in = 0
let k = 1
while k <= 3
  let from = first + k*carrier + 12*tick
  let to = first + k*carrier + 54*tick
  meas tran vp avg drop_p from=$&from to=$&to
  meas tran ip avg out_l from=$&from to=$&to
  let sum_vp = sum_vp + vp
  let sum_ip = sum_ip + ip
  if k < 3
    let from = first + k*carrier + 56*tick
    let to = first + (k + 1)*carrier + 40*tick
    meas tran vn avg drop_n from=$&from to=$&to
    meas tran in avg out_r from=$&from to=$&to
    let sum_vn = sum_vn + vn
    let sum_in = sum_in + in
  end
  let k = k + 1
end
if sum_ip < 3*10m or sum_in < 2*10m
  echo "model_channel: the loaded devices carry less than 10 mA"
  quit 1
end

* FIGURES
let rise_delay_ns = 1e9*rise_delay/count
let rise_dead_ns = 1e9*rise_dead/count
let fall_delay_ns = 1e9*fall_delay/count
let fall_dead_ns = 1e9*fall_dead/count
let diode_v = diode_sum/count
let ron_p = sum_vp/sum_ip
let ron_n = sum_vn/sum_in
let ip_ma = 1e3*sum_ip/3
let in_ma = 1e3*sum_in/2
let switch_rise_pf = 1e12*switch_rise/3
let switch_fall_pf = 1e12*switch_fall/3
let switch_pf = 0.5*(switch_rise_pf + switch_fall_pf)
echo "rise_delay_ns = $&rise_delay_ns"
echo "rise_dead_ns = $&rise_dead_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "fall_dead_ns = $&fall_dead_ns"
echo "diode_v = $&diode_v"
echo "ron_p = $&ron_p"
echo "ron_n = $&ron_n"
echo "ron_p_current_ma = $&ip_ma"
echo "ron_n_current_ma = $&in_ma"
echo "switch_pf = $&switch_pf"
echo "switch_rise_pf = $&switch_rise_pf"
echo "switch_fall_pf = $&switch_fall_pf"
.endc
.end
