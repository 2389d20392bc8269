DC output at 59 and at 5 of 64 ticks into 32 ohm, with efficiency
.include board.spice
.include top_board.spice
.include ../build/stim/output.spice

* BOARDS
* Initial conditions near the end point, so that the filters settle inside the 50 carriers (32.55 us): each output at 0.844 PVDD
* less the drops of the first runs (50 mV positive, 160 mV negative, the pump's share), with the inductor and
* earpiece currents to match, and VNEG at -PVDD (59 ticks) or 0.11 V above it (5 ticks).
.param vpos0={0.844*vdd - 0.05} vneg0={-0.844*vdd + 0.16}
.param vneg_pos0={-vdd} vneg_neg0={-vdd + 0.11}
Xa pl0 pr0 off0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn={vneg_pos0} voutl={vpos0} voutr={vpos0}
+ ioutl={vpos0/32} ioutr={vpos0/32}
Xb pl1 pr1 off1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn={vneg_neg0} voutl={vneg0} voutr={vneg0}
+ ioutl={vneg0/32} ioutr={vneg0/32}
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first step.
.ic v(xa.xhold.m2)={vneg_pos0} v(xa.xfly.m2)=0 v(xa.cfn_b)={vneg_pos0} v(xa.loadl)={vpos0} v(xa.loadr)={vpos0}
.ic v(xb.xhold.m2)={vneg_neg0} v(xb.xfly.m2)=0 v(xb.cfn_b)={vneg_neg0} v(xb.loadl)={vneg0} v(xb.loadr)={vneg0}
* INDUCTOR CURRENTS
* Without uic the operating point sets the inductor currents, so the chip's output node (the stage's drains)
* is held above the load by the drop of the load current across the pin (50 mohm) and the inductor's DCR
* (0.25 ohm). The filter inductor then starts with the earpiece current; started at zero, its 46 mA error
* would ring the filter (34 kHz, Q near 7) by about 0.2 V, far longer than the run. The logic record starts
* after the first whole carrier of both channels, so each stage switches from the first step and takes this
* current on.
.param rdc=0.3
.ic v(xa.outl)={vpos0*(1 + rdc/32)} v(xa.outr)={vpos0*(1 + rdc/32)}
.ic v(xb.outl)={vneg0*(1 + rdc/32)} v(xb.outr)={vneg0*(1 + rdc/32)}

.control
set num_threads=1
option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
* On the first 10 carriers of the idle run at tt, trtol=15 with bypass and these absolute tolerances took
* 13646 iterations against 24568 and 1.2 ms against 2.2 ms of load each, and moved the power by 0.05%.
option trtol=15 bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.loadl) v(xa.loadr) v(xb.loadl) v(xb.loadr) v(xa.xear_l.mid) v(xa.xear_r.mid)
+ v(xa.xsupply_p.src) v(xa.xsupply_d.src) i(v.xa.xsupply_p.vsrc) i(v.xa.xsupply_d.vsrc) v(xa.vneg) v(xb.vneg)
+ v(xa.xfilter_l.cm) v(xa.xfilter_r.cm) i(l.xa.xfilter_l.lf) i(l.xa.xfilter_r.lf) i(l.xa.xear_l.lload)
+ i(l.xa.xear_r.lload) v(xa.xhold.m2) v(xa.xfly.m2) v(xa.cfn_b) v(xa.pvdd_b) v(xa.xsupply_p.mid)
+ v(xa.dvdd_b) v(xa.xsupply_d.mid)
tran 0.2n 32.552u 0 5n
rusage time

* FIGURES
* Means over the last 20 carriers.
let fromv = 32.552u - 20*651.04n
meas tran pos_l avg v(xa.loadl) from=$&fromv to=32.552u
meas tran pos_r avg v(xa.loadr) from=$&fromv to=32.552u
meas tran neg_l avg v(xb.loadl) from=$&fromv to=32.552u
meas tran neg_r avg v(xb.loadr) from=$&fromv to=32.552u
let pload = ((v(xa.loadl) - v(xa.xear_l.mid))^2 + (v(xa.loadr) - v(xa.xear_r.mid))^2)/32
let psupply = -v(xa.xsupply_p.src)*i(v.xa.xsupply_p.vsrc) - v(xa.xsupply_d.src)*i(v.xa.xsupply_d.vsrc)
meas tran load_w avg pload from=$&fromv to=32.552u
meas tran supply_w avg psupply from=$&fromv to=32.552u

* STORED ENERGY
* The filters, the pump capacitors and the board capacitors still exchange energy with the supplies at
* the end of the run, so their change of stored energy over the window is taken out of the supply power.
let stored = 0.5*1u*((v(xa.loadl) - v(xa.xfilter_l.cm))^2 + (v(xa.loadr) - v(xa.xfilter_r.cm))^2) + 0.5*22u*(i(l.xa.xfilter_l.lf)^2 + i(l.xa.xfilter_r.lf)^2) + 0.5*20u*(i(l.xa.xear_l.lload)^2 + i(l.xa.xear_r.lload)^2) + 0.5*2.2u*v(xa.xhold.m2)^2 + 0.5*1u*(v(xa.xfly.m2) - v(xa.cfn_b))^2 + 0.5*10u*((v(xa.pvdd_b) - v(xa.xsupply_p.mid))^2 + (v(xa.dvdd_b) - v(xa.xsupply_d.mid))^2)
meas tran stored_start find stored at=$&fromv
meas tran stored_end find stored at=32.552u
let stored_w = (stored_end - stored_start)/(32.552u - fromv)
meas tran vneg_pos_v avg v(xa.vneg) from=$&fromv to=32.552u
meas tran vneg_neg_v avg v(xb.vneg) from=$&fromv to=32.552u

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
.endc
.end
