hd_pump DVDD-presence hold against its shifters, DVDD ramping slowly with PVDD up
.include board.spice
.include ../cells/hd_ls.spice
.include ../cells/hd_pump.spice

* SUPPLIES
* PVDD is up from the start and VNEG is still at ground. DVDD ramps up from 2 us over 20 us, four times
* slower than in the sequence bench, so each trip is read near its static point, and falls again from
* 26 us over 20 us.
Xpvdd pvddp 0 board_supply volts={vdd}
Xdvdd dvdd 0 board_supply volts={dvdd} delay=2u rise=20u drop=26u back=1

* INPUTS
* The clock outputs as hd_nov holds them while the logic is in reset: both phases off, their inverses
* at DVDD, soft bits low.
Xpump 0 dvdd 0 dvdd 0 0 cfp cfn vnegp pvddp 0 dvdd hd_pump
Xfly cfp cfn board_cfly
Xhold vnegp 0 board_chold

* LATCH PRESETS
* Every shifter starts in the state opposite to its input, as in board c of the sequence bench: all four
* switches requested at full size. Each must flip before the hold lets a switch turn on.
.ic v(xpump.xls1.mid)={vdd} v(xpump.xls1.midb)=0 v(xpump.xls1.low)={vdd} v(xpump.xls1.lowb)=0
+ v(xpump.xls2.mid)=0 v(xpump.xls2.midb)={vdd} v(xpump.xls2.low)=0 v(xpump.xls2.lowb)={vdd}
+ v(xpump.xls3.mid)=0 v(xpump.xls3.midb)={vdd} v(xpump.xls3.low)=0 v(xpump.xls3.lowb)={vdd}
+ v(xpump.xls4.mid)={vdd} v(xpump.xls4.midb)=0 v(xpump.xls4.low)={vdd} v(xpump.xls4.lowb)=0
+ v(xpump.xlsoft0.mid)={vdd} v(xpump.xlsoft0.midb)=0 v(xpump.xlsoft0.low)={vdd} v(xpump.xlsoft0.lowb)=0
+ v(xpump.xlsoft1.mid)={vdd} v(xpump.xlsoft1.midb)=0 v(xpump.xlsoft1.low)={vdd} v(xpump.xlsoft1.lowb)=0
.ic v(xfly.m2)=0 v(xhold.m2)=0

.control
set num_threads=1
option klu
* Bypass and these tolerances, with the default time-step control and reltol: margin_v 0.2445, 0.1523,
* 0.2500 and 0.2640 V at tt, ss_cold, ss_hot and ff_cold against 0.2456, 0.1525, 0.2511 and 0.2643 V with
* the defaults (CI run of 62b83ca), in 3 s a run against 90 to 240 s (signoff sim of hold, 25 December).
option bypass=1 abstol=1e-9 vntol=1e-4 chgtol=1e-13
save v(dvdd) v(pvddp) i(v.xpvdd.vsrc) v(xpump.ready) v(xpump.xls1.mid) v(xpump.xls2.mid) v(xpump.xls3.mid) v(xpump.xls4.mid)
+ v(xpump.xlsoft0.mid) v(xpump.xlsoft1.mid)
tran 5n 46u 0 20n
rusage time

* FIGURES
* DVDD where the hold lets go (ready up), the highest DVDD at which a shifter's first latch flips, and the
* DVDD where the hold acts again as DVDD falls. margin_v, the first less the second, must stay above zero.
let half = v(pvddp)[0]/2
meas tran t_ready when v(xpump.ready)=$&half rise=1
meas tran t_again when v(xpump.ready)=$&half fall=1
meas tran t1 when v(xpump.xls1.mid)=$&half fall=1
meas tran t2 when v(xpump.xls2.mid)=$&half rise=1
meas tran t3 when v(xpump.xls3.mid)=$&half rise=1
meas tran t4 when v(xpump.xls4.mid)=$&half fall=1
meas tran t5 when v(xpump.xlsoft0.mid)=$&half fall=1
meas tran t6 when v(xpump.xlsoft1.mid)=$&half fall=1
if t_ready > 0 and t_again > 0 and t1 > 0 and t2 > 0 and t3 > 0 and t4 > 0 and t5 > 0 and t6 > 0
  let t_flip = t1
  foreach t t2 t3 t4 t5 t6
    if $t > t_flip
      let t_flip = $t
    end
  end
  meas tran release_v find v(dvdd) at=t_ready
  meas tran flip_v find v(dvdd) at=t_flip
  meas tran again_v find v(dvdd) at=t_again
  let margin_v = release_v - flip_v
  * PVDD current with DVDD up and the pump standing still, the hold's own draw included
  meas tran i_up avg i(v.xpvdd.vsrc) from=23u to=24u
  let pvdd_ua = -i_up*1e6
  echo "release_v = $&release_v"
  echo "flip_v = $&flip_v"
  echo "again_v = $&again_v"
  echo "margin_v = $&margin_v"
  echo "pvdd_ua = $&pvdd_ua"
else
  echo "hold: the hold or a shifter never switched"
  quit 1
end
.endc
.end
