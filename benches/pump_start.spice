charge pump start-up from discharged capacitors
.include board.spice
.include ../cells/hd_ls.spice
.include ../cells/hd_nov.spice
.include ../cells/hd_pump.spice

.param period=651.04n
.param iidle=5m
* Carriers at 1/16 and then at 1/4 before full size
.param carriers_small=128
.param carriers_quarter=16
.param tsoft0={20n + carriers_small*period}
.param tsoft1={20n + (carriers_small + carriers_quarter)*period}

* BOARD SUPPLIES
Xpsupply pvdd_b 0 board_supply volts={vdd}
Vipvdd pvdd_b pvdd_m 0
Xppin pvddp pvdd_m board_pin2
Xdsupply dvdd_b 0 board_supply volts={dvdd}
Vidvdd dvdd_b dvdd_m 0
Xdpin dvdd dvdd_m board_pin
Xgpin gnd 0 board_pin2
Xgppin gndp 0 board_pin2

* PUMP CAPACITORS AND LOAD
Xcfpin cfp cfp_b board_pin2
Xcnpin cfn cfn_b board_pin2
Xfly cfp_b cfn_b board_cfly
Xvnpin vnegp vneg_b board_pin2
Xhold vneg_b 0 board_chold
* Both channels idle at 32 ticks draw little DC from VNEG, so about 5 mA stands in for them.
Rload 0 vneg_b {vdd/iidle}

* ON-CHIP DECOUPLING STAND-IN
Xdecp pvddp gndp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecn gndp vnegp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecd dvdd gnd sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* PAD AND DIE CAPACITANCE
* Lossy capacitors on the nodes that reach ground only through pin inductors, as in the pump bench
Cpadp cfp_b padp 2p
Rpadp padp 0 10
Cpadn cfn_b padn 2p
Rpadn padn 0 10
Cpadv vneg_b padv 2p
Rpadv padv 0 10
Cdie gnd die 20p
Rdie die 0 5
Cdiep gndp diep 20p
Rdiep diep 0 5

* LOGIC STIMULUS
* The pump is enabled at t = 0 with both capacitors empty, and the soft bits step on clock rising edges.
Vlogic logic 0 {dvdd}
Vclk clksrc 0 pulse(0 {dvdd} 20n 0.2n 0.2n {period/2-0.2n} {period})
Ven ensrc 0 {dvdd}
Vsoft0 soft0src 0 pwl(0 0 {tsoft0} 0 {tsoft0+0.2n} {dvdd})
Vsoft1 soft1src 0 pwl(0 0 {tsoft1} 0 {tsoft1+0.2n} {dvdd})
Xbclk clksrc 0 0 logic logic clk sky130_fd_sc_hd__buf_4
Xben ensrc 0 0 logic logic en sky130_fd_sc_hd__buf_4
Xbsoft0 soft0src 0 0 logic logic soft0 sky130_fd_sc_hd__buf_4
Xbsoft1 soft1src 0 0 logic logic soft1 sky130_fd_sc_hd__buf_4

* Soft step times in microseconds, read back by the control block
Vtsoft0 tsoft0_us 0 {tsoft0*1e6}
Vtsoft1 tsoft1_us 0 {tsoft1*1e6}

* Gear integration, because trapezoidal ringing of the flying capacitor loop stalls the run at light load
.option method=gear

* DUT
Xnov clk en phi1 phi1b phi2 phi2b dvdd gnd hd_nov
Xpump phi1 phi1b phi2 phi2b soft0 soft1 cfp cfn vnegp pvddp gndp dvdd hd_pump

.control
set num_threads=1
save v(vneg_b) i(vipvdd) v(cfn) v(vnegp) v(xpsupply.src) v(tsoft0_us) v(tsoft1_us)
tran 0.2n 104u 0 1n
let margin = v(cfn) - v(vnegp)
let tquarter = v(tsoft0_us)[0]*1e-6
let tfull = v(tsoft1_us)[0]*1e-6
let tsmall_end = tquarter - 1.3u
let tquarter_end = tfull - 1.3u
meas tran vfinal avg v(vneg_b) from=100u to=104u
meas tran margin_min min margin from=0 to=104u
meas tran vsmall avg v(vneg_b) from=$&tsmall_end to=$&tquarter
meas tran vquarter avg v(vneg_b) from=$&tquarter_end to=$&tfull
meas tran peak_small max i(vipvdd) from=0 to=$&tquarter
meas tran peak_quarter max i(vipvdd) from=$&tquarter to=$&tfull
meas tran peak_full max i(vipvdd) from=$&tfull to=104u
let v90 = 0.9*vfinal
meas tran t90 when v(vneg_b)=$&v90 fall=1
let vdd_set = v(xpsupply.src)[0]
if t90 > 0
  let t90us = t90*1e6
  echo "t90_us = $&t90us"
end
let peak = peak_small
if peak_quarter > peak
  let peak = peak_quarter
end
if peak_full > peak
  let peak = peak_full
end
let peakma = peak*1000
let psmall = peak_small*1000
let pquarter = peak_quarter*1000
let pfull = peak_full*1000
let vsmall_mag = abs(vsmall)
let headroom = vdd_set - abs(vquarter)
let vfin = abs(vfinal)
echo "peak_ma = $&peakma"
echo "peak_small_ma = $&psmall"
echo "peak_quarter_ma = $&pquarter"
echo "peak_full_ma = $&pfull"
echo "cfn_margin_v = $&margin_min"
echo "vneg_small_end_v = $&vsmall_mag"
echo "headroom_at_full_v = $&headroom"
echo "vneg_final_v = $&vfin"
.endc
.end
