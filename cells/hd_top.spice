.subckt hd_top dvdd pvdd gnd vneg pvddp gndp vnegp cfp cfn outl outr pwm_l pwm_r off pump_clk soft0 soft1 en

* CHANNELS
Xleft pwm_l off outl dvdd pvdd vneg gnd hd_chan
Xright pwm_r off outr dvdd pvdd vneg gnd hd_chan

* CHARGE PUMP
Xclock pump_clk en phi1 phi1b phi2 phi2b dvdd gnd hd_nov
Xpump phi1 phi1b phi2 phi2b soft0 soft1 cfp cfn vnegp pvddp gndp dvdd hd_pump

* DECOUPLING
* Channel rails take about 90 pC of gate charge an edge, so 1 nF holds the dip near 0.1 V
* until the double-bonded pins answer. Each MIM is drawn as an array of 30 um squares.
Xdecap_ch_p pvdd gnd sky130_fd_pr__cap_mim_m3_1 w=707 l=707
Xdecap_ch_n gnd vneg sky130_fd_pr__cap_mim_m3_1 w=707 l=707
* The pump switches take about 0.7 nC inside the 10 ns gap, so their rails get 2 nF each.
Xdecap_pump_p pvddp gndp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecap_pump_n gndp vnegp sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Xdecap_core dvdd gnd sky130_fd_pr__cap_mim_m3_1 w=316 l=316

.ends
