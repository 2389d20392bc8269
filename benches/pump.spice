charge pump output resistance and idle power
.include board.spice
.include ../cells/hd_nov.spice
.include ../cells/hd_pump.spice
.include ../build/work/pump/hd_ls.spice

.param period=651.04n
.param iload=66m
.param rbudget=1.8
.param loaded=1
* Load sized for 66 mA at the budget's VNEG, open in the idle run
.param vneg_set={-(vdd - iload*rbudget)}
.param rload={loaded > 0.5 ? -vneg_set/iload : 1e9}
.param vneg_start={loaded > 0.5 ? vneg_set : 0.004 - vdd}

* BOARD SUPPLIES
Xpsupply pvdd_b 0 board_supply volts={vdd}
Vipvdd pvdd_b pvdd_m 0
Xppin pvddp pvdd_m board_pin2
Xdsupply dvdd_b 0 board_supply volts={dvdd}
Vidvdd dvdd_b dvdd_m 0
Xdpin dvdd dvdd_m board_pin
Xgpin gnd 0 board_pin2
Xgppin gndp 0 board_pin2

* ON-CHIP DECOUPLING STAND-IN
* MIM capacitors in place of the top level's own decoupling, about 200 pF a pump rail and 50 pF on DVDD
Xdecp pvddp gndp sky130_fd_pr__cap_mim_m3_1 w=316 l=316
Xdecn gndp vnegp sky130_fd_pr__cap_mim_m3_1 w=316 l=316
Xdecd dvdd gnd sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* PUMP CAPACITORS AND LOAD
Xcfpin cfp cfp_b board_pin2
Xcnpin cfn cfn_b board_pin2
Xfly cfp_b cfn_b board_cfly
Xvnpin vnegp vneg_b board_pin2
Xhold vneg_b 0 board_chold
Rload 0 vneg_b {rload}

* LOGIC STIMULUS
Vlogic logic 0 {dvdd}
Vclk clksrc 0 pulse(0 {dvdd} 20n 0.2n 0.2n {period/2-0.2n} {period})
Ven ensrc 0 pwl(0 0 5n 0 5.2n {dvdd})
Vsoft softsrc 0 {dvdd}
Xbclk clksrc 0 0 logic logic clk sky130_fd_sc_hd__buf_4
Xben ensrc 0 0 logic logic en sky130_fd_sc_hd__buf_4
Xbsoft softsrc 0 0 logic logic soft sky130_fd_sc_hd__buf_4

* DUT
Xnov clk en phi1 phi1b phi2 phi2b dvdd gnd hd_nov
Xpump phi1 phi1b phi2 phi2b soft soft cfp cfn vnegp pvddp gndp dvdd hd_pump

* PRECHARGE
* The run starts in phase 2, so the flying capacitor is placed with cfp at ground.
* Only capacitor terminals are set, because a set node with nothing but inductors on it stops the first time step.
.ic v(xhold.m2)={vneg_start}
.ic v(xfly.m2)=0 v(cfn_b)={vneg_start-0.05}

.control
set num_threads=1
save v(vneg_b) v(pvdd_b) v(dvdd_b) i(vipvdd) i(vidvdd) v(xhold.m2) v(xfly.m2) v(cfn_b)
let t0 = 20n + 17*651.04n
let t1 = 20n + 25*651.04n
let t0s = t0
let t1s = t1

* LOADED
tran 0.1n 16.3u 0 0.5n
meas tran vneg_avg avg v(vneg_b) from=$&t0s to=$&t1s
meas tran vneg_first avg v(vneg_b) from=$&t0s to={8.5u}
let vdd_set = v(pvdd_b)[0]
let rl = abs(vneg_avg[0])
echo "debug vneg = $&vneg_avg"
.endc
.end
