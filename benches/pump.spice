charge pump output resistance and idle power
.include board.spice
.include ../cells/hd_ls.spice
.include ../cells/hd_nov.spice
.include ../cells/hd_pump.spice

.param period=651.04n
.param iload=66m
.param rexpect=1.5
.param loaded=1
* Load sized for 66 mA at the VNEG expected from about 1.5 ohm, open in the idle run
.param vneg_mag={vdd - iload*rexpect}
.param rload={loaded > 0.5 ? vneg_mag/iload : 1e9}
.param vneg_start={loaded > 0.5 ? 0 - vneg_mag : 0.002 - vdd}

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
Rload 0 load_m {rload}
Vload load_m vneg_b 0

* ON-CHIP DECOUPLING STAND-IN
* Same MIM capacitors as the top level places on the pump and core rails
Xdecp pvddp gndp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecn gndp vnegp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecd dvdd gnd sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* PAD AND DIE CAPACITANCE
* Each group of nodes that reaches ground only through pin inductors gets a lossy capacitor.
* Without them ngspice loses the common mode of the die and of the flying capacitor and the run diverges.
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
Vlogic logic 0 {dvdd}
Vclk clksrc 0 pulse(0 {dvdd} 20n 0.2n 0.2n {period/2-0.2n} {period})
Ven ensrc 0 {dvdd}
Vsoft softsrc 0 {dvdd}
Xbclk clksrc 0 0 logic logic clk sky130_fd_sc_hd__buf_4
Xben ensrc 0 0 logic logic en sky130_fd_sc_hd__buf_4
Xbsoft softsrc 0 0 logic logic soft sky130_fd_sc_hd__buf_4

* DUT
Xnov clk en phi1 phi1b phi2 phi2b dvdd gnd hd_nov
Xpump phi1 phi1b phi2 phi2b soft soft cfp cfn vnegp pvddp gndp dvdd hd_pump

* Gear integration, because with no load trapezoidal ringing of the flying capacitor loop held the ss_cold run at 3 ps steps
.option method=gear

* PRECHARGE
* The pump is enabled from t = 0 and starts in phase 2, which sets the flying capacitor from the hold capacitor.
.ic v(xhold.m2)={vneg_start}

.control
set num_threads=1
save v(vneg_b) v(pvdd_b) v(dvdd_b) i(vipvdd) i(vidvdd) i(vload) v(xpsupply.src) v(xhold.m2) v(cfn) v(vnegp)
let t0 = 20n + 12*651.04n
let t1 = 20n + 18*651.04n
let te = 20n + 8*651.04n
let ti0 = 20n + 6*651.04n
let ti1 = 20n + 14*651.04n

* LOADED
tran 0.1n 11.75u 0 0.5n
meas tran vneg_load avg v(vneg_b) from=$&t0 to=$&t1
let iload_vec = abs(i(vload))
meas tran iload_avg avg iload_vec from=$&t0 to=$&t1
meas tran vneg_early avg v(vneg_b) from=$&te to=$&t0
let margin = v(cfn) - v(vnegp)
meas tran margin_min min margin from=$&t0 to=$&t1
let vdd_set = v(xpsupply.src)[0]
if iload_avg > 1m
  let rout = (vdd_set - abs(vneg_load))/iload_avg
  let vneg_mag = abs(vneg_load)
  let drift = abs(vneg_load - vneg_early)*1000
  echo "rout_ohm = $&rout"
  echo "vneg_v = $&vneg_mag"
  let ima = iload_avg*1000
  echo "iload_ma = $&ima"
  echo "vneg_drift_mv = $&drift"
  echo "cfn_margin_v = $&margin_min"
end

* IDLE
alterparam loaded=0
reset
tran 0.1n 9.15u 0 0.5n
let ppump = v(pvdd_b)*i(vipvdd)
let pcore = v(dvdd_b)*i(vidvdd)
meas tran ep integ ppump from=$&ti0 to=$&ti1
meas tran ec integ pcore from=$&ti0 to=$&ti1
meas tran vh0 find v(xhold.m2) at=$&ti0
meas tran vh1 find v(xhold.m2) at=$&ti1
let ehold = 0.5*2.2u*(vh1*vh1 - vh0*vh0)
let pmw = (ep + ec - ehold)/(ti1 - ti0)*1000
let pcoremw = ec/(ti1 - ti0)*1000
let holdmw = ehold/(ti1 - ti0)*1000
echo "idle_mw = $&pmw"
echo "idle_core_mw = $&pcoremw"
echo "idle_hold_correction_mw = $&holdmw"
.endc
.end
