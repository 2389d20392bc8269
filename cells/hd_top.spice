.subckt hd_top dvdd pvdd gnd vneg pvddp gndp vnegp cfp cfn outl outr pwm_l pwm_r off_l off_r pump_clk soft0 soft1
+ en pvdd_ok

* CHANNELS
* Each channel has its own off, so that each starts and stops at its own carrier boundary.
Xleft pwm_l off_l outl dvdd pvdd vneg gnd hd_chan
Xright pwm_r off_r outr dvdd pvdd vneg gnd hd_chan

* CHARGE PUMP
Xclock pump_clk en phi1 phi1b phi2 phi2b dvdd gnd hd_nov
Xpump phi1 phi1b phi2 phi2b soft0 soft1 cfp cfn vnegp pvddp gndp dvdd hd_pump

* PVDD PRESENCE
* ok tells hd_pwm that PVDD is up; without it the logic holds the pump and the channels off and starts the
* soft count again (design review case C1). It senses the channel PVDD pad.
Xpdet pvdd dvdd gnd pvdd_ok hd_pdet

* DECOUPLING
* Each MIM bank is drawn as an array of 30 um squares and fed through a metal3 resistor. The resistor
* damps the resonance with the pins to a Q near 2, so a ring dies before the next edge 81 ns later.
* Channel rails take about 90 pC of gate charge an edge: 1 nF holds the dip near 0.1 V.
* 1 nF against 0.5 nH is 0.7 ohm characteristic, so 0.3 ohm in series gives Q = 2.
Xdecap_ch_p pvdd ch_p_mid sky130_fd_pr__cap_mim_m3_1 w=707 l=707
Rdecap_ch_p ch_p_mid gnd sky130_fd_pr__res_generic_m3 w=20 l=130
Xdecap_ch_n gnd ch_n_mid sky130_fd_pr__cap_mim_m3_1 w=707 l=707
Rdecap_ch_n ch_n_mid vneg sky130_fd_pr__res_generic_m3 w=20 l=130
* The pump switches take about 0.7 nC inside the 10 ns gap: 2 nF a rail, 0.5 ohm characteristic, 0.25 ohm.
Xdecap_pump_p pvddp pump_p_mid sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Rdecap_pump_p pump_p_mid gndp sky130_fd_pr__res_generic_m3 w=20 l=109
Xdecap_pump_n gndp pump_n_mid sky130_fd_pr__cap_mim_m3_1 w=1000 l=1000
Rdecap_pump_n pump_n_mid vnegp sky130_fd_pr__res_generic_m3 w=20 l=109
* DVDD: 200 pF against a 1 nH pin, 2.2 ohm characteristic, 1 ohm.
Xdecap_core dvdd core_mid sky130_fd_pr__cap_mim_m3_1 w=316 l=316
Rdecap_core core_mid gnd sky130_fd_pr__res_generic_m3 w=10 l=217

.ends
