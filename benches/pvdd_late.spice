PVDD arriving 40 us after DVDD and enable, from discharged rails
.include board.spice
.include top_board.spice
.include ../build/stim/pvdd_late.spice

* BOARD
* DVDD is up from the start and en rises at 0.5 us, but the PVDD source stays at 0 V until 40.1 us and then
* ramps up over 2 us; the board capacitor follows it about 0.5 us later. Without the PVDD-present detector
* the soft count would reach full size at 31 us, and the pump would start at full size into a discharged rail
* (design review case C1).
Xa pl0 pr0 ol0 or0 ck0 s0_0 s1_0 en_in top_board vp={vdd} vd={dvdd} vn=0 pdelay=40.1u prise=2u
.ic v(xa.xhold.m2)=0 v(xa.xfly.m2)=0 v(xa.cfn_b)=0 v(xa.loadl)=0 v(xa.loadr)=0

.control
set num_threads=1
option klu
option reltol=3e-3
* As in the startup bench: bypass and these tolerances, with the default time-step control.
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(xa.vneg) v(xa.cfn) v(xa.vnegp) v(xa.pvdd_ok) v(xa.dvdd) i(l.xa.xpin_pvdd.lpin) i(l.xa.xpin_pvddp.lpin)
+ i(v.xa.xsupply_p.vsrc)
tran 0.2n 80u 0 5n
rusage time

* DETECTOR AGAINST THE RECORDED LOGIC
* The logic was recorded with pvdd_ok rising at 42.0 us, inside the sample window from 41.662 to 42.313 us.
* The real detector must rise inside the same window, less three clocks of synchroniser and margin, or the
* recorded logic is not what this circuit would have made, and the run fails.
let half = v(xa.dvdd)[0]/2
meas tran ok_up when v(xa.pvdd_ok)=$&half rise=1
let ok_up_us = ok_up*1e6
echo "ok_up_us = $&ok_up_us"
if ok_up < 41.662u or ok_up > 42.278u
  echo "pvdd_late: the detector rose outside the recorded sample window"
  quit 1
end

* FIGURES
* Inrush and flying capacitor margin once PVDD is there, and the rail at the end of the run (full size
* from 74.2 us).
* peak_ma is the source current, as in the startup bench, from 45 us: while PVDD ramps the source also
* charges the 10 uF board capacitor (9 A over 2 us, 0.05 A left at 45 us). chip_peak_ma is the current
* through both PVDD pins from 40 us, which holds the gate-charge spike of every pump edge as well.
meas tran ipeak min i(v.xa.xsupply_p.vsrc) from=45u to=80u
let peak_ma = -1e3*ipeak
let ichip = i(l.xa.xpin_pvdd.lpin) + i(l.xa.xpin_pvddp.lpin)
meas tran ichip_peak max ichip from=40u to=80u
let chip_peak_ma = 1e3*ichip_peak
let margin = v(xa.cfn) - v(xa.vnegp)
meas tran cfn_margin_v min margin from=40u to=80u
meas tran vneg_end_v avg v(xa.vneg) from=77u to=80u
echo "peak_ma = $&peak_ma"
echo "chip_peak_ma = $&chip_peak_ma"
echo "cfn_margin_v = $&cfn_margin_v"
echo "vneg_end_v = $&vneg_end_v"
.endc
.end
