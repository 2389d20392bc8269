PVDD held at 1.10 V and then 1.30 V with DVDD up and en high, both channels at 32 ticks
.include board.spice
.include top_board.spice
.include ../build/stim/low_pvdd.spice

* BOARD
* Every capacitor starts discharged and en rises at 0.5 us with ramp low. The PVDD source is rewritten below:
* it holds 1.10 V, below the detector's trip, then ramps to 1.30 V from 19.75 us over 0.5 us and holds there
* to 74 us. These are the levels of a slow regulator ramp near the trip (design review finding R23), so the
* corner's PVDD sets nothing in this run.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn=0
.ic v(xa.xhold.m2)=0 v(xa.xfly.m2)=0 v(xa.cfn_b)=0 v(xa.loadl)=0 v(xa.loadr)=0

* THRESHOLD DEVICES
* The drain sits at 2.6 V, twice the upper PVDD, the voltage an off device blocks. The gates ramp slowly
* through the run, so the thresholds come from the same transient. The drain current steps to about 0.1 mA
* in the first time step and takes a few hundred nanoseconds to settle, so the search starts at 1 us.
Vth_gn thgn 0 pwl(0 0 74u 2)
Vth_dn thdn 0 2.6
Xth_n thdn thgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vth_gp thgp 0 pwl(0 0 74u -2)
Vth_dp thdp 0 -2.6
Xth_p thdp thgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* PVDD LEVELS
alter @v.xa.xsupply_p.vsrc[pwl] = [ 0 1.1 19.75e-6 1.1 20.25e-6 1.3 ]

* TRANSIENT
option klu
option reltol=3e-3
* As in the startup bench: bypass and these tolerances, with the default time-step control.
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.vneg) v(xa.cfn) v(xa.cfp) v(xa.vnegp) v(xa.pvdd_ok) v(xa.dvdd) v(xa.pvdd) i(v.xa.xsupply_p.vsrc)
+ v(xa.outl) v(xa.outr) v(xa.xchip.xleft.pg) v(xa.xchip.xleft.ng) v(xa.xchip.xright.pg) v(xa.xchip.xright.ng)
+ v(thgn) v(thgp) i(vth_dn) i(vth_dp)
* The step is held to 1 ns for the gate edges. At 5 ns the edges got steps of 1.2 to 1.9 ns, and at ss_cold
* the shortest dead time read 1.44 ns and the CFN margin -0.278 V, against 3.34 ns and -0.192 V at 1 ns and
* 3.41 ns and -0.193 V at 0.5 ns.
tran 0.2n 74u 0 1n
rusage time

* LOW LEVEL
* The detector must hold the logic at 1.10 V, and then nothing may switch: not the output gates, not the
* pump's flying capacitor. The logic reads pvdd_ok only with en high, so the checks start at 0.5 us. Note
* that a run outside signoff, without its set ng_nomodcheck, found another operating point here, with
* pvdd_ok at 0.63 V settling low in 20 ns.
let half = v(xa.dvdd)[0]/2
let ok_high = 1
meas tran ok_high max v(xa.pvdd_ok) from=0.5u to=19.75u
echo "low_ok_max_v = $&ok_high"
if ok_high > half
  echo "low_pvdd: the detector released at 1.10 V"
  quit 1
end
let swing = 0
foreach node xa.xchip.xleft.pg xa.xchip.xleft.ng xa.xchip.xright.pg xa.xchip.xright.ng xa.cfp xa.outl xa.outr
  let node_pp = 1
  meas tran node_pp pp v($node) from=0.5u to=19.75u
  if node_pp > swing
    let swing = node_pp
  end
end
echo "low_swing_v = $&swing"
if swing > 0.1
  echo "low_pvdd: a node switched while the logic was held"
  quit 1
end
let ipeak = 0
meas tran ipeak min i(v.xa.xsupply_p.vsrc) from=0.5u to=19.75u
let low_peak_ma = -1e3*ipeak
let margin = v(xa.cfn) - v(xa.vnegp)
let low_cfn_margin_v = 0
meas tran low_cfn_margin_v min margin from=0.5u to=19.75u
echo "low_peak_ma = $&low_peak_ma"
echo "low_cfn_margin_v = $&low_cfn_margin_v"

* DETECTOR AGAINST THE RECORDED LOGIC
* The logic was recorded with pvdd_ok rising at 20.5 us, inside the sample window from 20.177 to 20.828 us,
* which enables the channels at 21.50 us. The real detector must rise inside the same window, less three
* clocks of synchroniser and margin, and stay high to the end, or the run fails.
let ok_up = 0
meas tran ok_up when v(xa.pvdd_ok)=$&half rise=1 td=0.5u
let ok_up_us = ok_up*1e6
echo "ok_up_us = $&ok_up_us"
if ok_up < 20.177u or ok_up > 20.793u
  echo "low_pvdd: the detector rose outside the recorded sample window"
  quit 1
end
let ok_low = 0
meas tran ok_low min v(xa.pvdd_ok) from=20.85u to=74u
echo "ok_low_v = $&ok_low"
if ok_low < half
  echo "low_pvdd: the detector fell while the recorded logic ran"
  quit 1
end

* HIGH LEVEL
* The source current is taken from 24.25 us, because while PVDD ramps the source also charges the 10 uF
* board capacitor (2.3 A at the end of the ramp, falling with 0.6 us to 3 mA at 24.25 us). This leaves out
* the first four carriers after enable, with the pump at 1/16 size.
let ipeak = 0
meas tran ipeak min i(v.xa.xsupply_p.vsrc) from=24.25u to=74u
let high_peak_ma = -1e3*ipeak
let high_cfn_margin_v = 0
meas tran high_cfn_margin_v min margin from=19.75u to=74u
meas tran vneg_end_v avg v(xa.vneg) from=72u to=74u
echo "high_peak_ma = $&high_peak_ma"
echo "high_cfn_margin_v = $&high_cfn_margin_v"
echo "vneg_end_v = $&vneg_end_v"

* THRESHOLDS AT 1 UA/UM
let vth_n = 0
let vth_p = 0
meas tran vth_n find v(thgn) when i(vth_dn)=-10u td=1u
meas tran vth_p find v(thgp) when i(vth_dp)=10u td=1u
if vth_n <= 0 or vth_p >= 0
  echo "low_pvdd: a threshold device did not reach 1 uA/um"
  quit 1
end
let thp = -vth_p
set thn = "$&vth_n"
set thp = "$&thp"
echo "vth_n_v = $thn"
echo "vth_p_v = $thp"

* DEAD TIME PER EDGE
* Carrier k starts at 15.36 ns + k carriers, and the channels run from carrier 33. Each edge is searched
* from four ticks ahead of its PWM edge and must be found within 16 ticks, so a gate that never crosses its
* threshold fails the run. An overlap gives a negative interval.
let carrier = 1/1.536e6
let tick = carrier/64
let first = 15.36n
let left_rise_tick = 16
let left_fall_tick = 48
let right_rise_tick = 32
let right_fall_tick = 64
let missed = 0
let dead_ns = 1e9
foreach side left right
  let rise_tick = {$side}_rise_tick
  let fall_tick = {$side}_fall_tick
  let ng_on = v(xa.xchip.x{$side}.ng) - v(xa.vneg)
  let pg_on = v(xa.pvdd) - v(xa.xchip.x{$side}.pg)
  let shortest = 1
  let shortest_at = 0
  let k = 33
  while first + k*carrier + (fall_tick + 12)*tick <= 74u
    let rise_from = first + k*carrier + (rise_tick - 4)*tick
    let fall_from = first + k*carrier + (fall_tick - 4)*tick
    let rise_to = rise_from + 16*tick
    let fall_to = fall_from + 16*tick
    let n_off = -1
    let p_on = -1
    let p_off = -1
    let n_on = -1
    meas tran n_off when ng_on=$thn fall=1 td=$&rise_from
    meas tran p_on when pg_on=$thp rise=1 td=$&rise_from
    meas tran p_off when pg_on=$thp fall=1 td=$&fall_from
    meas tran n_on when ng_on=$thn rise=1 td=$&fall_from
    if n_off > rise_from and p_on > rise_from and p_off > fall_from and n_on > fall_from and n_off < rise_to and p_on < rise_to and p_off < fall_to and n_on < fall_to
      let dead_rise = p_on - n_off
      let dead_fall = n_on - p_off
      if dead_rise < shortest
        let shortest = dead_rise
        let shortest_at = n_off
      end
      if dead_fall < shortest
        let shortest = dead_fall
        let shortest_at = p_off
      end
    else
      let missed = missed + 1
      let missed_us = (first + k*carrier)*1e6
      echo "low_pvdd: the $side channel lost a gate edge in the carrier from $&missed_us us"
    end
    let k = k + 1
  end
  let shortest_ns = shortest*1e9
  let shortest_us = shortest_at*1e6
  echo "{$side}_dead_ns = $&shortest_ns"
  echo "{$side}_dead_at_us = $&shortest_us"
  if shortest_ns < dead_ns
    let dead_ns = shortest_ns
  end
end
if missed > 0
  echo "low_pvdd: $&missed carriers lost a gate edge"
  quit 1
end

* FIGURES
* The worst of both levels
let peak_ma = low_peak_ma
if high_peak_ma > peak_ma
  let peak_ma = high_peak_ma
end
let cfn_margin_v = low_cfn_margin_v
if high_cfn_margin_v < cfn_margin_v
  let cfn_margin_v = high_cfn_margin_v
end
echo "peak_ma = $&peak_ma"
echo "cfn_margin_v = $&cfn_margin_v"
echo "dead_ns = $&dead_ns"
.endc
.end
