settled state of one board in each of four steady states, for the initial conditions of the short benches
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/settle.spice

* BOARDS
* One board a state: both channels at 32 ticks, both at 59, both at 5, and the left at 59 with the right at 5.
* Each starts from the table that this deck made last, and prints the next one.
Xidle pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={idle_hold}
Xpos pl1 pr1 ol1 or1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={pos_hold}
Xneg pl2 pr2 ol2 or2 ck2 s0_2 s1_2 en_in top_board vp={vdd} vd={dvdd} vn={neg_hold}
Xsplit pl3 pr3 ol3 or3 ck3 s0_3 s1_3 en_in top_board vp={vdd} vd={dvdd} vn={split_hold}
.ic v(xidle.xhold.m2)={idle_hold} v(xidle.xfly.m2)=0 v(xidle.cfn_b)={idle_hold}
+ v(xidle.loadl)={idle_load_l} v(xidle.outl)={idle_out_l} v(xidle.loadr)={idle_load_r} v(xidle.outr)={idle_out_r}
.ic v(xpos.xhold.m2)={pos_hold} v(xpos.xfly.m2)=0 v(xpos.cfn_b)={pos_hold}
+ v(xpos.loadl)={pos_load_l} v(xpos.outl)={pos_out_l} v(xpos.loadr)={pos_load_r} v(xpos.outr)={pos_out_r}
.ic v(xneg.xhold.m2)={neg_hold} v(xneg.xfly.m2)=0 v(xneg.cfn_b)={neg_hold}
+ v(xneg.loadl)={neg_load_l} v(xneg.outl)={neg_out_l} v(xneg.loadr)={neg_load_r} v(xneg.outr)={neg_out_r}
.ic v(xsplit.xhold.m2)={split_hold} v(xsplit.xfly.m2)=0 v(xsplit.cfn_b)={split_hold}
+ v(xsplit.loadl)={split_load_l} v(xsplit.outl)={split_out_l} v(xsplit.loadr)={split_load_r} v(xsplit.outr)={split_out_r}

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

option klu
* The output deck's options: trtol=15 would serve the means of this deck, but it moves the settled outputs
* by about 7 mV against the default time-step control of the output, dead-time and isolation decks.
option reltol=3e-3
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xidle.outl_b) v(xidle.outr_b) v(xidle.loadl) v(xidle.loadr) i(l.xidle.xfilter_l.lf) i(l.xidle.xfilter_r.lf)
+ v(xidle.xhold.m2)
+ v(xpos.outl_b) v(xpos.outr_b) v(xpos.loadl) v(xpos.loadr) i(l.xpos.xfilter_l.lf) i(l.xpos.xfilter_r.lf)
+ v(xpos.xhold.m2)
+ v(xneg.outl_b) v(xneg.outr_b) v(xneg.loadl) v(xneg.loadr) i(l.xneg.xfilter_l.lf) i(l.xneg.xfilter_r.lf)
+ v(xneg.xhold.m2)
+ v(xsplit.outl_b) v(xsplit.outr_b) v(xsplit.loadl) v(xsplit.loadr) i(l.xsplit.xfilter_l.lf) i(l.xsplit.xfilter_r.lf)
+ v(xsplit.xhold.m2)
* 30 carriers
let carrier = 1/1.536e6
let stop = 30*carrier
tran 0.2n $&stop 0 5n
rusage time

* NEXT STATE
* The filters ring at 34 kHz with a time constant near 65 us, far longer than this run, so the end values
* still hold part of the start error. The mean switch-node voltage over the last 10 carriers moves only by
* the on-resistance drop of that ring, so the next DC state is taken from it: the load sees 32/32.25 of it
* through the inductor's DCR, and the inductor carries the load current. The ripple phase at the carrier
* boundary is kept from the end of the run. The chip's output node is set above the load by the inductor
* current across the pin and the DCR (0.3 ohm), which gives the inductor its current in the operating point.
* The flying capacitor starts across GNDP and the hold capacitor, as phase 2 holds it at the carrier
* boundary: the end values carry the phase current's drop across the pins and ESR, which the operating point
* cannot hold, and set that way they drive amperes through the capacitors' ESL in the first step.
let from_mean = stop - 10*carrier
let from_ripple = stop - carrier
let missing = -1e30
foreach state idle pos neg split
  foreach side l r
    let sw_mean = missing
    let load_end = missing
    let load_mean = missing
    let il_end = missing
    let il_mean = missing
    meas tran sw_mean avg v(x{$state}.out{$side}_b) from=$&from_mean to=$&stop
    meas tran load_end find v(x{$state}.load{$side}) at=$&stop
    meas tran load_mean avg v(x{$state}.load{$side}) from=$&from_ripple to=$&stop
    meas tran il_end find i(l.x{$state}.xfilter_{$side}.lf) at=$&stop
    meas tran il_mean avg i(l.x{$state}.xfilter_{$side}.lf) from=$&from_ripple to=$&stop
    if sw_mean = missing or load_end = missing or load_mean = missing or il_end = missing or il_mean = missing
      echo "settle: a measure failed on the $side channel of the $state board"
      quit 1
    end
    let load_dc = sw_mean*32/32.25
    let next_load = load_dc + load_end - load_mean
    let next_il = load_dc/32 + il_end - il_mean
    let next_out = next_load + 0.3*next_il
    echo "{$state}_load_{$side} = $&next_load"
    echo "{$state}_out_{$side} = $&next_out"
    let step_mv = 1e3*(next_load - {$state}_load_{$side}_start)
    echo "{$state}_step_mv_{$side} = $&step_mv"
  end
  let hold_end = missing
  meas tran hold_end find v(x{$state}.xhold.m2) at=$&stop
  if hold_end = missing
    echo "settle: a measure failed on the $state board"
    quit 1
  end
  echo "{$state}_hold = $&hold_end"
  let step_mv = 1e3*(hold_end - {$state}_hold_start)
  echo "{$state}_step_mv_hold = $&step_mv"
end
.endc
.end
