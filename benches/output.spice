DC output at 59 and at 5 of 64 ticks into 32 ohm, with efficiency
.include board.spice
.include top_board.spice
.include settled.spice
.include ../build/stim/output.spice

* BOARDS
* Both boards start from their settled states at the record's first carrier boundary (benches/settled.spice),
* board a with both channels at 59 ticks and board b with both at 5.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={pos_hold}
Xb pl1 pr1 ol1 or1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={neg_hold}
.ic v(xa.xhold.m2)={pos_hold} v(xa.xfly.m2)=0 v(xa.cfn_b)={pos_hold}
+ v(xa.loadl)={pos_load_l} v(xa.outl)={pos_out_l} v(xa.loadr)={pos_load_r} v(xa.outr)={pos_out_r}
.ic v(xb.xhold.m2)={neg_hold} v(xb.xfly.m2)=0 v(xb.cfn_b)={neg_hold}
+ v(xb.loadl)={neg_load_l} v(xb.outl)={neg_out_l} v(xb.loadr)={neg_load_r} v(xb.outr)={neg_out_r}

* Device voltages from carrier 1 on, on both boards, the pump switches included (benches/device_volts.spice)
.param volt_from=651n

.control
set num_threads=1

* SETTLED START
let key = 1000*vdd_now + $temp
alterparam settled_key = $&key
reset

option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
* Bypass and these absolute tolerances cut the load time of each iteration by about a third. The time step
* keeps its default control, because the CFN margin is a spike that trtol=15 moved (doc/notes/simulator_options.md).
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.loadl) v(xa.loadr) v(xb.loadl) v(xb.loadr) v(xa.xear_l.mid) v(xa.xear_r.mid)
+ v(xa.xsupply_p.src) v(xa.xsupply_d.src) i(v.xa.xsupply_p.vsrc) i(v.xa.xsupply_d.vsrc) v(xa.vneg) v(xb.vneg)
+ v(xa.xfilter_l.cm) v(xa.xfilter_r.cm) i(l.xa.xfilter_l.lf) i(l.xa.xfilter_r.lf) i(l.xa.xear_l.lload)
+ i(l.xa.xear_r.lload) v(xa.xhold.m2) v(xa.xfly.m2) v(xa.cfn_b) v(xa.pvdd_b) v(xa.xsupply_p.mid)
+ v(xa.dvdd_b) v(xa.xsupply_d.mid) v(xb.cfn) v(xb.vnegp)
set volt_boards = ( xa xb )
set volt_pump
foreach board xa xb
  save v({$board}.pvdd) v({$board}.vneg) v({$board}.outl) v({$board}.outr) v({$board}.xchip.xleft.pg)
  save v({$board}.xchip.xleft.ng) v({$board}.xchip.xright.pg) v({$board}.xchip.xright.ng) v({$board}.pvddp)
  save v({$board}.gndp) v({$board}.vnegp) v({$board}.cfp) v({$board}.cfn)
  foreach gate g1a g1b g1c g2 g3a g3b g3c g4
    save v({$board}.xchip.xpump.{$gate})
  end
end
* 24 carriers, the last 20 measured
let carrier = 1/1.536e6
let stop = 24*carrier
let fromv = stop - 20*carrier
let halfway = stop - 10*carrier
tran 0.2n $&stop 0 5n
rusage time

* FIGURES
* Means over the last 20 carriers.
meas tran pos_l avg v(xa.loadl) from=$&fromv to=$&stop
meas tran pos_r avg v(xa.loadr) from=$&fromv to=$&stop
meas tran neg_l avg v(xb.loadl) from=$&fromv to=$&stop
meas tran neg_r avg v(xb.loadr) from=$&fromv to=$&stop
let pload = ((v(xa.loadl) - v(xa.xear_l.mid))^2 + (v(xa.loadr) - v(xa.xear_r.mid))^2)/32
let psupply = -v(xa.xsupply_p.src)*i(v.xa.xsupply_p.vsrc) - v(xa.xsupply_d.src)*i(v.xa.xsupply_d.vsrc)
meas tran load_w avg pload from=$&fromv to=$&stop
meas tran supply_w avg psupply from=$&fromv to=$&stop

* STORED ENERGY
* The filters, the pump capacitors and the board capacitors still exchange energy with the supplies at
* the end of the run, so their change of stored energy over the window is taken out of the supply power.
let stored = 0.5*1u*((v(xa.loadl) - v(xa.xfilter_l.cm))^2 + (v(xa.loadr) - v(xa.xfilter_r.cm))^2) + 0.5*22u*(i(l.xa.xfilter_l.lf)^2 + i(l.xa.xfilter_r.lf)^2) + 0.5*20u*(i(l.xa.xear_l.lload)^2 + i(l.xa.xear_r.lload)^2) + 0.5*2.2u*v(xa.xhold.m2)^2 + 0.5*1u*(v(xa.xfly.m2) - v(xa.cfn_b))^2 + 0.5*10u*((v(xa.pvdd_b) - v(xa.xsupply_p.mid))^2 + (v(xa.dvdd_b) - v(xa.xsupply_d.mid))^2)
meas tran stored_start find stored at=$&fromv
meas tran stored_end find stored at=$&stop
let stored_w = (stored_end - stored_start)/(stop - fromv)
meas tran vneg_pos_v avg v(xa.vneg) from=$&fromv to=$&stop
meas tran vneg_neg_v avg v(xb.vneg) from=$&fromv to=$&stop

* SETTLING
* Each output's mean over the first and the second half of the window, so that a stale settled table,
* whose start error rings the filter far longer than this run, shows as drift.
let drift = 0
foreach node xa.loadl xa.loadr xb.loadl xb.loadr
  meas tran first_half avg v($node) from=$&fromv to=$&halfway
  meas tran second_half avg v($node) from=$&halfway to=$&stop
  if abs(second_half - first_half) > drift
    let drift = abs(second_half - first_half)
  end
end
let drift_mv = 1e3*drift
* A start 6 mV off the settled state gave 3.2 mV here at tt, against 1.5 mV from the settled table.
if drift_mv > 5
  echo "output: the outputs drift $&drift_mv mV across the window; run make settle for this circuit"
  quit 1
end

* FLYING CAPACITOR MARGIN AT 5 TICKS
* CFN less VNEGP on board b, whose pump carries both loads, from the second carrier on
let margin = v(xb.cfn) - v(xb.vnegp)
meas tran cfn_margin_v min margin from=$&carrier to=$&stop

* The worse channel of each sign is the figure, and the negative one is printed as a magnitude.
let pos_v = 0.5*(pos_l + pos_r) - 0.5*abs(pos_l - pos_r)
let neg_v = -0.5*(neg_l + neg_r) - 0.5*abs(neg_l - neg_r)
let eff_pct = 100*load_w/(supply_w - stored_w)
let load_mw = 1e3*load_w
let supply_mw = 1e3*supply_w
echo "pos_v = $&pos_v"
echo "neg_v = $&neg_v"
echo "eff_pct = $&eff_pct"
echo "pos_l_v = $&pos_l"
echo "pos_r_v = $&pos_r"
echo "neg_l_v = $&neg_l"
echo "neg_r_v = $&neg_r"
echo "load_mw = $&load_mw"
echo "supply_mw = $&supply_mw"
let stored_mw = 1e3*stored_w
echo "stored_mw = $&stored_mw"
echo "vneg_pos_v = $&vneg_pos_v"
echo "vneg_neg_v = $&vneg_neg_v"
echo "drift_mv = $&drift_mv"
echo "cfn_margin_v = $&cfn_margin_v"
.endc

.include device_volts.spice
.end
