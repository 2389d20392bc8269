hd_ls delay and VNEG = 0 operation
.include ../cells/hd_ls.spice
.include board.spice

* SUPPLIES
Xpvdd pvdd 0 board_supply volts={vdd}
Xdvdd dvdd 0 board_supply volts={dvdd}
Xvneg vneg 0 board_supply volts={-vdd}

* STIMULUS
Vsrc a 0 pulse(0 {dvdd} 5n 0.2n 0.2n 19.8n 40n)
Xbuf a 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_2

* SHIFTER WITH VNEG AT -PVDD
Xls in out outb dvdd pvdd vneg 0 hd_ls
* 50 fF on each output stands in for the driver input gates and their wiring.
Cout out 0 50f
Coutb outb 0 50f

* SHIFTER WITH VNEG AT GND
Xls0 in out0 outb0 dvdd pvdd 0 0 hd_ls
Cout0 out0 0 50f
Coutb0 outb0 0 50f

.save v(in) v(out) v(out0) v(outb) v(outb0) v(dvdd) v(pvdd) v(vneg)

.control
set num_threads=1
tran 5p 90n
let half_in = v(dvdd)[0]/2
let half_out = (v(pvdd)[0] + v(vneg)[0])/2
let half_out0 = v(pvdd)[0]/2
meas tran tin_r when v(in)=half_in rise=2
meas tran tin_f when v(in)=half_in fall=2
meas tran tout_r when v(out)=half_out rise=2
meas tran tout_f when v(out)=half_out fall=2
meas tran tout0_r when v(out0)=half_out0 rise=2
meas tran tout0_f when v(out0)=half_out0 fall=2
meas tran toutb_f when v(outb)=half_out fall=2
meas tran toutb_r when v(outb)=half_out rise=2
meas tran vout_hi find v(out) at=60n
meas tran vout_lo find v(out) at=80n
meas tran vout0_lo find v(out0) at=80n
if tout_r > 0 and tout_f > 0 and tout0_r > 0 and tout0_f > 0 and toutb_r > 0 and toutb_f > 0
  let rise = (tout_r - tin_r)*1e9
  let fall = (tout_f - tin_f)*1e9
  let rise0 = (tout0_r - tin_r)*1e9
  let fall0 = (tout0_f - tin_f)*1e9
  let riseb = (toutb_f - tin_r)*1e9
  let fallb = (toutb_r - tin_f)*1e9
  echo "delay_rise_ns = $&rise"
  echo "delay_fall_ns = $&fall"
  echo "outb_delay_rise_ns = $&riseb"
  echo "outb_delay_fall_ns = $&fallb"
  echo "vneg0_delay_rise_ns = $&rise0"
  echo "vneg0_delay_fall_ns = $&fall0"
  echo "out_high_v = $&vout_hi"
  echo "out_low_v = $&vout_lo"
  echo "vneg0_out_low_v = $&vout0_lo"
else
  echo "ls: an output did not switch"
end
.endc
.end
