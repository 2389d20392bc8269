DC output at 59 and at 5 of 64 ticks into 32 ohm, with efficiency
.include board.spice
.include top_board.spice
.include ../build/stim/output.spice

* BOARDS
* Initial conditions at the budget: 1.2 V at the earpieces, VNEG a little above -PVDD.
.param vpos0=1.2 vneg_pos0={-vdd+0.03} vneg_neg0={-vdd+0.13}
Xa pl0 pr0 off0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={vneg_pos0} voutl={vpos0} voutr={vpos0}
Xb pl1 pr1 off1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={vneg_neg0} voutl={-vpos0} voutr={-vpos0}
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first step.
.ic v(xa.xhold.m2)={vneg_pos0} v(xa.xfly.m2)=0 v(xa.cfn_b)={vneg_pos0} v(xa.loadl)={vpos0} v(xa.loadr)={vpos0}
.ic v(xb.xhold.m2)={vneg_neg0} v(xb.xfly.m2)=0 v(xb.cfn_b)={vneg_neg0} v(xb.loadl)={-vpos0} v(xb.loadr)={-vpos0}

.control
set num_threads=1
option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
save v(xa.loadl) v(xa.loadr) v(xb.loadl) v(xb.loadr) v(xa.xear_l.mid) v(xa.xear_r.mid)
+ v(xa.xsupply_p.src) v(xa.xsupply_d.src) i(v.xa.xsupply_p.vsrc) i(v.xa.xsupply_d.vsrc) v(xa.vneg) v(xb.vneg)
tran 0.2n 60u 0 5n
rusage totcputime

* FIGURES
* Means over the last 20 carriers.
let fromv = 60u - 20*651.04n
meas tran pos_l avg v(xa.loadl) from=$&fromv to=60u
meas tran pos_r avg v(xa.loadr) from=$&fromv to=60u
meas tran neg_l avg v(xb.loadl) from=$&fromv to=60u
meas tran neg_r avg v(xb.loadr) from=$&fromv to=60u
let pload = ((v(xa.loadl) - v(xa.xear_l.mid))^2 + (v(xa.loadr) - v(xa.xear_r.mid))^2)/32
let psupply = -v(xa.xsupply_p.src)*i(v.xa.xsupply_p.vsrc) - v(xa.xsupply_d.src)*i(v.xa.xsupply_d.vsrc)
meas tran load_w avg pload from=$&fromv to=60u
meas tran supply_w avg psupply from=$&fromv to=60u
meas tran vneg_pos_v avg v(xa.vneg) from=$&fromv to=60u
meas tran vneg_neg_v avg v(xb.vneg) from=$&fromv to=60u

* The worse channel of each sign is the figure, and the negative one is printed as a magnitude.
let pos_v = 0.5*(pos_l + pos_r) - 0.5*abs(pos_l - pos_r)
let neg_v = -0.5*(neg_l + neg_r) - 0.5*abs(neg_l - neg_r)
let eff_pct = 100*load_w/supply_w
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
echo "vneg_pos_v = $&vneg_pos_v"
echo "vneg_neg_v = $&vneg_neg_v"
.endc
.end
