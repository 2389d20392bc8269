* The pump, its clock and their board, loaded for 66 mA or open, shared by the pump benches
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
