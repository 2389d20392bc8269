hd_chan DVDD detector against its shifters, DVDD ramping slowly with PVDD up, on the schematic
.include board.spice
.include ../cells/hd_ls.spice
.include ../cells/hd_drv.spice
.include ../cells/hd_stage.spice
.include ../cells/hd_chan.spice
Xpvdd pvdd 0 board_supply volts={vdd}
Xdvdd dvdd 0 board_supply volts={dvdd} delay=2u rise=20u
* The channel alone with in low and off high, as the logic holds them in reset, each shifter preset the
* other way. It runs on the schematic from make crossings, because the drawn cell's inner nets have other
* names.
Xchan 0 dvdd out dvdd pvdd 0 0 hd_chan
Rload out 0 32
.ic v(xchan.xls_in.mid)={vdd} v(xchan.xls_in.midb)=0 v(xchan.xls_in.low)={vdd} v(xchan.xls_in.lowb)=0
+ v(xchan.xls_off.mid)=0 v(xchan.xls_off.midb)={vdd} v(xchan.xls_off.low)=0 v(xchan.xls_off.lowb)={vdd}
.control
set num_threads=1
option klu
save v(dvdd) v(pvdd) v(xchan.det) v(xchan.xls_in.mid) v(xchan.xls_off.mid) v(out)
tran 5n 24u 0 20n
let half = v(pvdd)[0]/2
meas tran t_rel when v(xchan.det)=$&half fall=1
meas tran t1 when v(xchan.xls_in.mid)=$&half fall=1
meas tran t2 when v(xchan.xls_off.mid)=$&half rise=1
if t_rel > 0 and t1 > 0 and t2 > 0
  meas tran release_v find v(dvdd) at=t_rel
  meas tran flip1_v find v(dvdd) at=t1
  meas tran flip2_v find v(dvdd) at=t2
  meas tran out_max max v(out)
  let margin_v = release_v - flip1_v
  if flip2_v > flip1_v
    let margin_v = release_v - flip2_v
  end
  echo "release_v = $&release_v"
  echo "flip_in_v = $&flip1_v"
  echo "flip_off_v = $&flip2_v"
  echo "out_max_v = $&out_max"
  echo "margin_v = $&margin_v"
else
  echo "hold_chan: the detector or a shifter never switched"
  quit 1
end
.endc
.end
