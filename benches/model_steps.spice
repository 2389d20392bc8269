hd_top DC output steps across the pair sums where an edge turns between soft and hard, for the behavioural model
.include board.spice
.include top_board.spice
.include ../build/stim/model_steps.spice

* BOARDS
* Board low runs the left channel at pair sum 23 and the right at 25, board high the left at 39 and the
* right at 41 (the code pairs are in model/steps.py). Each starts from the model's DC state at the same
* codes, which model/steps.py writes as the low_* and high_* parameters ahead of this deck. Each chip output
* node is set above its load by the inductor current across the pin and the DCR (0.3 ohm), its ripple
* phase included, so the operating point starts the inductor where the model's steady state has it.
Xlow pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={low_hold}
Xhigh pl1 pr1 ol1 or1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={high_hold}
.ic v(xlow.xhold.m2)={low_hold} v(xlow.xfly.m2)=0 v(xlow.cfn_b)={low_hold}
+ v(xlow.loadl)={low_load_l} v(xlow.outl)={low_out_l} v(xlow.loadr)={low_load_r} v(xlow.outr)={low_out_r}
.ic v(xhigh.xhold.m2)={high_hold} v(xhigh.xfly.m2)=0 v(xhigh.cfn_b)={high_hold}
+ v(xhigh.loadl)={high_load_l} v(xhigh.outl)={high_out_l} v(xhigh.loadr)={high_load_r} v(xhigh.outr)={high_out_r}

.control
set num_threads=1

* The steps move with edge timing by a millivolt or two, so the edges must be resolved. The output
* deck's options took steps near 1 ns across the power edges and moved the high board's step by 1.9 mV
* against the dead-time deck's options. reltol=2e-3 took 0.57 of the latter's time and moved each step
* by 0.04 mV or less at tt.
option klu
option xmu=0.45
option reltol=2e-3
save v(pl0) v(pr0) v(pl1) v(pr1)
foreach board xlow xhigh
  save v({$board}.outl_b) v({$board}.outr_b) v({$board}.outl) v({$board}.outr) v({$board}.pvdd) v({$board}.vneg)
  save i(l.{$board}.xfilter_l.lf) i(l.{$board}.xfilter_r.lf)
end
* 8 carriers, the last 5 measured. At tt the steps moved by 0.18 mV or less against 12 carriers with the
* last 8 measured. Two boards in one run take about 1.7 times as long as two runs of one board, because
* each board takes the other's time steps.
let carrier = 1/1.536e6
let first = -2.56e-9
let stop = 8*carrier
let from_mean = stop - 5*carrier
let halfway = stop - 2*carrier
tran 0.2n $&stop 0 5n
rusage time

let pwm_low_l = v(pl0)
let pwm_low_r = v(pr0)
let pwm_high_l = v(pl1)
let pwm_high_r = v(pr1)
let half = 0.5*vecmax(v(pl0))
let missing = -1e30
let drift = 0
foreach board low high
  let rail_p = missing
  let rail_n = missing
  meas tran rail_p integ v(x{$board}.pvdd) from=$&from_mean to=$&stop
  meas tran rail_n integ v(x{$board}.vneg) from=$&from_mean to=$&stop
  if rail_p = missing or rail_n = missing
    echo "model_steps: a rail measure failed on board $board"
    quit 1
  end
  let vneg_mean = rail_n/(stop - from_mean)
  let mid = 0.5*(rail_p + rail_n)/(stop - from_mean)
  echo "{$board}_vneg_v = $&vneg_mean"

  foreach side l r
    * DC OUTPUT
    * As the settle deck takes it: the mean switch-node voltage through the DCR into 32 ohm. The filter's
    * ring outlasts the run, but it moves this mean only by its drop across the on-resistance and by the
    * edge timing, so a start a few millivolts off the transistors' own state costs little. The means are
    * integrals over the window's length, because meas avg read a 1 V test square wave 1.1 mV high where
    * integ was exact. drift_mv is the largest change of an output between the window's first three
    * carriers and its last two, which shows how far the start was from the transistors' state.
    let sw_first = missing
    let sw_second = missing
    meas tran sw_first integ v(x{$board}.out{$side}_b) from=$&from_mean to=$&halfway
    meas tran sw_second integ v(x{$board}.out{$side}_b) from=$&halfway to=$&stop
    if sw_first = missing or sw_second = missing
      echo "model_steps: a mean failed on the $side channel of board $board"
      quit 1
    end
    let dc_value = (sw_first + sw_second)/(stop - from_mean)*32/32.25
    let dc_{$side} = dc_value
    echo "{$board}_{$side}_v = $&dc_value"
    let change = abs(sw_second/(stop - halfway) - sw_first/(halfway - from_mean))*32/32.25
    if change > drift
      let drift = change
    end

    * EDGES
    * The inductor current out of the switch node peaks at the falling edge and is lowest at the rising
    * edge of each carrier. An edge is soft when that current slews the node towards the next rail (into
    * the node at a rising edge, out of it at a falling one). Each delay runs from the PWM input at half
    * DVDD to the out pad at mid-rail.
    let lf = i(l.x{$board}.xfilter_{$side}.lf)
    let pad = v(x{$board}.out{$side})
    let pwm = pwm_{$board}_{$side}
    let sum_rise_i = 0
    let sum_fall_i = 0
    let sum_rise_t = 0
    let sum_fall_t = 0
    let k = 3
    while k < 8
      let from = first + k*carrier
      let to = from + carrier
      let i_top = missing
      let i_bottom = missing
      let pwm_up = -1
      let pad_up = -1
      let pwm_down = -1
      let pad_down = -1
      meas tran i_top max lf from=$&from to=$&to
      meas tran i_bottom min lf from=$&from to=$&to
      meas tran pwm_up when pwm=$&half rise=1 td=$&from
      meas tran pad_up when pad=$&mid rise=1 td=$&pwm_up
      meas tran pwm_down when pwm=$&half fall=1 td=$&from
      meas tran pad_down when pad=$&mid fall=1 td=$&pwm_down
      if i_top = missing or i_bottom = missing or pwm_up < from or pad_up < pwm_up or pwm_down < from or pad_down < pwm_down
        echo "model_steps: carrier $&k of the $side channel of board $board lost an edge"
        quit 1
      end
      let sum_rise_i = sum_rise_i + i_bottom
      let sum_fall_i = sum_fall_i + i_top
      let sum_rise_t = sum_rise_t + pad_up - pwm_up
      let sum_fall_t = sum_fall_t + pad_down - pwm_down
      let k = k + 1
    end
    let rise_ma = 1e3*sum_rise_i/5
    let fall_ma = 1e3*sum_fall_i/5
    let rise_ns = 1e9*sum_rise_t/5
    let fall_ns = 1e9*sum_fall_t/5
    echo "{$board}_{$side}_rise_ma = $&rise_ma"
    echo "{$board}_{$side}_fall_ma = $&fall_ma"
    echo "{$board}_{$side}_rise_ns = $&rise_ns"
    echo "{$board}_{$side}_fall_ns = $&fall_ns"
  end
  let step_mv = 1e3*(dc_r - dc_l)
  echo "{$board}_step_mv = $&step_mv"
end
let drift_mv = 1e3*drift
echo "drift_mv = $&drift_mv"
.endc
.end
