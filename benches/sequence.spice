PVDD up with DVDD 5 us late, shifter latches preset three ways
.include board.spice
.include top_board.spice
.include ../build/stim/sequence.spice

* BOARDS
* PVDD is up from the start and DVDD ramps from 5 us to 10 us, so every shifter input is undefined until
* then. The codec's power-on reset holds the logic until 10.5 us, so its soft count starts with DVDD. Board a
* presets every latch high, board b low, and board c requests all four pump switches at once with both
* channels enabled.
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn=0 ddelay=5u
Xb pl1 pr1 ol1 or1 ck1 s0_1 s1_1 en_in top_board vp={vdd} vd={dvdd} vn=0 ddelay=5u
Xc pl2 pr2 ol2 or2 ck2 s0_2 s1_2 en_in top_board vp={vdd} vd={dvdd} vn=0 ddelay=5u
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first step.
.ic v(xa.xhold.m2)=0 v(xa.xfly.m2)=0 v(xa.cfn_b)=0 v(xa.loadl)=0 v(xa.loadr)=0
.ic v(xb.xhold.m2)=0 v(xb.xfly.m2)=0 v(xb.cfn_b)=0 v(xb.loadl)=0 v(xb.loadr)=0
.ic v(xc.xhold.m2)=0 v(xc.xfly.m2)=0 v(xc.cfn_b)=0 v(xc.loadl)=0 v(xc.loadr)=0

* LATCH PRESETS
* The channels are the drawn cell's extraction, whose inner nets are flat (xls_in_mid); the pump is still a
* schematic (xls1.mid).
.ic v(xa.xchip.xleft.xls_in_mid)={vdd} v(xa.xchip.xleft.xls_in_midb)=0 v(xa.xchip.xleft.xls_in_low)={vdd} v(xa.xchip.xleft.xls_in_lowb)=0
+ v(xa.xchip.xleft.xls_off_mid)={vdd} v(xa.xchip.xleft.xls_off_midb)=0 v(xa.xchip.xleft.xls_off_low)={vdd} v(xa.xchip.xleft.xls_off_lowb)=0
+ v(xa.xchip.xright.xls_in_mid)={vdd} v(xa.xchip.xright.xls_in_midb)=0 v(xa.xchip.xright.xls_in_low)={vdd} v(xa.xchip.xright.xls_in_lowb)=0
+ v(xa.xchip.xright.xls_off_mid)={vdd} v(xa.xchip.xright.xls_off_midb)=0 v(xa.xchip.xright.xls_off_low)={vdd} v(xa.xchip.xright.xls_off_lowb)=0
+ v(xa.xchip.xpump.xls1.mid)={vdd} v(xa.xchip.xpump.xls1.midb)=0 v(xa.xchip.xpump.xls1.low)={vdd} v(xa.xchip.xpump.xls1.lowb)=0
+ v(xa.xchip.xpump.xls2.mid)={vdd} v(xa.xchip.xpump.xls2.midb)=0 v(xa.xchip.xpump.xls2.low)={vdd} v(xa.xchip.xpump.xls2.lowb)=0
+ v(xa.xchip.xpump.xls3.mid)={vdd} v(xa.xchip.xpump.xls3.midb)=0 v(xa.xchip.xpump.xls3.low)={vdd} v(xa.xchip.xpump.xls3.lowb)=0
+ v(xa.xchip.xpump.xls4.mid)={vdd} v(xa.xchip.xpump.xls4.midb)=0 v(xa.xchip.xpump.xls4.low)={vdd} v(xa.xchip.xpump.xls4.lowb)=0
+ v(xa.xchip.xpump.xlsoft0.mid)={vdd} v(xa.xchip.xpump.xlsoft0.midb)=0 v(xa.xchip.xpump.xlsoft0.low)={vdd} v(xa.xchip.xpump.xlsoft0.lowb)=0
+ v(xa.xchip.xpump.xlsoft1.mid)={vdd} v(xa.xchip.xpump.xlsoft1.midb)=0 v(xa.xchip.xpump.xlsoft1.low)={vdd} v(xa.xchip.xpump.xlsoft1.lowb)=0
.ic v(xb.xchip.xleft.xls_in_mid)=0 v(xb.xchip.xleft.xls_in_midb)={vdd} v(xb.xchip.xleft.xls_in_low)=0 v(xb.xchip.xleft.xls_in_lowb)={vdd}
+ v(xb.xchip.xleft.xls_off_mid)=0 v(xb.xchip.xleft.xls_off_midb)={vdd} v(xb.xchip.xleft.xls_off_low)=0 v(xb.xchip.xleft.xls_off_lowb)={vdd}
+ v(xb.xchip.xright.xls_in_mid)=0 v(xb.xchip.xright.xls_in_midb)={vdd} v(xb.xchip.xright.xls_in_low)=0 v(xb.xchip.xright.xls_in_lowb)={vdd}
+ v(xb.xchip.xright.xls_off_mid)=0 v(xb.xchip.xright.xls_off_midb)={vdd} v(xb.xchip.xright.xls_off_low)=0 v(xb.xchip.xright.xls_off_lowb)={vdd}
+ v(xb.xchip.xpump.xls1.mid)=0 v(xb.xchip.xpump.xls1.midb)={vdd} v(xb.xchip.xpump.xls1.low)=0 v(xb.xchip.xpump.xls1.lowb)={vdd}
+ v(xb.xchip.xpump.xls2.mid)=0 v(xb.xchip.xpump.xls2.midb)={vdd} v(xb.xchip.xpump.xls2.low)=0 v(xb.xchip.xpump.xls2.lowb)={vdd}
+ v(xb.xchip.xpump.xls3.mid)=0 v(xb.xchip.xpump.xls3.midb)={vdd} v(xb.xchip.xpump.xls3.low)=0 v(xb.xchip.xpump.xls3.lowb)={vdd}
+ v(xb.xchip.xpump.xls4.mid)=0 v(xb.xchip.xpump.xls4.midb)={vdd} v(xb.xchip.xpump.xls4.low)=0 v(xb.xchip.xpump.xls4.lowb)={vdd}
+ v(xb.xchip.xpump.xlsoft0.mid)=0 v(xb.xchip.xpump.xlsoft0.midb)={vdd} v(xb.xchip.xpump.xlsoft0.low)=0 v(xb.xchip.xpump.xlsoft0.lowb)={vdd}
+ v(xb.xchip.xpump.xlsoft1.mid)=0 v(xb.xchip.xpump.xlsoft1.midb)={vdd} v(xb.xchip.xpump.xlsoft1.low)=0 v(xb.xchip.xpump.xlsoft1.lowb)={vdd}
.ic v(xc.xchip.xleft.xls_in_mid)=0 v(xc.xchip.xleft.xls_in_midb)={vdd} v(xc.xchip.xleft.xls_in_low)=0 v(xc.xchip.xleft.xls_in_lowb)={vdd}
+ v(xc.xchip.xleft.xls_off_mid)=0 v(xc.xchip.xleft.xls_off_midb)={vdd} v(xc.xchip.xleft.xls_off_low)=0 v(xc.xchip.xleft.xls_off_lowb)={vdd}
+ v(xc.xchip.xright.xls_in_mid)=0 v(xc.xchip.xright.xls_in_midb)={vdd} v(xc.xchip.xright.xls_in_low)=0 v(xc.xchip.xright.xls_in_lowb)={vdd}
+ v(xc.xchip.xright.xls_off_mid)=0 v(xc.xchip.xright.xls_off_midb)={vdd} v(xc.xchip.xright.xls_off_low)=0 v(xc.xchip.xright.xls_off_lowb)={vdd}
+ v(xc.xchip.xpump.xls1.mid)={vdd} v(xc.xchip.xpump.xls1.midb)=0 v(xc.xchip.xpump.xls1.low)={vdd} v(xc.xchip.xpump.xls1.lowb)=0
+ v(xc.xchip.xpump.xls2.mid)=0 v(xc.xchip.xpump.xls2.midb)={vdd} v(xc.xchip.xpump.xls2.low)=0 v(xc.xchip.xpump.xls2.lowb)={vdd}
+ v(xc.xchip.xpump.xls3.mid)=0 v(xc.xchip.xpump.xls3.midb)={vdd} v(xc.xchip.xpump.xls3.low)=0 v(xc.xchip.xpump.xls3.lowb)={vdd}
+ v(xc.xchip.xpump.xls4.mid)={vdd} v(xc.xchip.xpump.xls4.midb)=0 v(xc.xchip.xpump.xls4.low)={vdd} v(xc.xchip.xpump.xls4.lowb)=0
+ v(xc.xchip.xpump.xlsoft0.mid)={vdd} v(xc.xchip.xpump.xlsoft0.midb)=0 v(xc.xchip.xpump.xlsoft0.low)={vdd} v(xc.xchip.xpump.xlsoft0.lowb)=0
+ v(xc.xchip.xpump.xlsoft1.mid)={vdd} v(xc.xchip.xpump.xlsoft1.midb)=0 v(xc.xchip.xpump.xlsoft1.low)={vdd} v(xc.xchip.xpump.xlsoft1.lowb)=0

.control
set num_threads=1
option klu
* 3e-3 took 1.75 times fewer points than the default on the idle run and moved its power by 0.1%.
option reltol=3e-3
* Bypass and these absolute tolerances cut the load time of each iteration by about a third. The time step
* keeps its default control (trtol 7): on the first 40 us of this run at tt, trtol=15 moved the CFN margin
* from -0.17 V to -0.36 V, while bypass and the tolerances alone gave -0.169 V against -0.174 V.
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save i(v.xa.xsupply_p.vsrc) i(v.xb.xsupply_p.vsrc) i(v.xc.xsupply_p.vsrc) v(xa.vneg) v(xb.vneg) v(xc.vneg)
+ v(xa.cfn) v(xa.vnegp) v(xb.cfn) v(xb.vnegp) v(xc.cfn) v(xc.vnegp)
tran 0.2n 15u 0 5n
rusage time

* FIGURES
* The largest PVDD current of the three boards while DVDD is missing, and from its ramp on. The soft steps
* to 1/4 and full size come 24 and 48 carriers after reset, from the state that the startup bench starts
* in (rails discharged, logic from reset), and are measured there.
let hold_ua = 0
let peak_ma = 0
let cfn_margin_v = 1
foreach board xa xb xc
  let i_hold = 1e30
  let i_after = 1e30
  let lowest = 1e30
  meas tran i_hold min i(v.{$board}.xsupply_p.vsrc) from=0.1u to=5u
  meas tran i_after min i(v.{$board}.xsupply_p.vsrc) from=5u to=15u
  let margin = v({$board}.cfn) - v({$board}.vnegp)
  meas tran lowest min margin from=5u to=15u
  if i_hold > 1e29 or i_after > 1e29 or lowest > 1e29
    echo "sequence: a measure failed on board $board"
    quit 1
  end
  if -1e6*i_hold > hold_ua
    let hold_ua = -1e6*i_hold
  end
  if -1e3*i_after > peak_ma
    let peak_ma = -1e3*i_after
  end
  if lowest < cfn_margin_v
    let cfn_margin_v = lowest
  end
  let board_ma = -1e3*i_after
  echo "peak_{$board}_ma = $&board_ma"
end
echo "hold_peak_ua = $&hold_ua"
echo "peak_ma = $&peak_ma"
echo "cfn_margin_v = $&cfn_margin_v"
.endc
.end
