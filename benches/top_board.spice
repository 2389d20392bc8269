* One board with the chip: supplies, pins, external capacitors, filters and earpieces.
.include ../cells/hd_top.spice
* Parameters give the initial charge of the board capacitors and inductors near the run's end point.

.subckt top_board pwm_l_in pwm_r_in off_l_in off_r_in clk_in soft0_in soft1_in en_in
+ vp=1.8 vd=1.8 vn=-1.7 voutl=0 voutr=0 ioutl=0 ioutr=0 pdelay=-1 ddelay=-1 prise=5u pdrop=-1 pback=-1

* SUPPLIES AND PINS
Xsupply_p pvdd_b 0 board_supply volts={vp} delay={pdelay} rise={prise} drop={pdrop} back={pback}
Xsupply_d dvdd_b 0 board_supply volts={vd} delay={ddelay}
Xpin_pvdd pvdd pvdd_b board_pin2
Xpin_pvddp pvddp pvdd_b board_pin2
Xpin_gnd gnd 0 board_pin2
Xpin_gndp gndp 0 board_pin2
Xpin_dvdd dvdd dvdd_b board_pin
Xpin_vneg vneg vneg_b board_pin
Xpin_vnegp vnegp vneg_b board_pin2
Xpin_cfp cfp cfp_b board_pin2
Xpin_cfn cfn cfn_b board_pin2
Xpin_outl outl outl_b board_pin
Xpin_outr outr outr_b board_pin

* PUMP CAPACITORS
Xfly cfp_b cfn_b board_cfly v0={-vn}
Xhold vneg_b 0 board_chold v0={vn}

* OUTPUT NETWORKS
Xfilter_l outl_b loadl 0 board_filter iout={ioutl} vout={voutl}
Xfilter_r outr_b loadr 0 board_filter iout={ioutr} vout={voutr}
Xear_l loadl 0 board_earpiece iout={voutl/32}
Xear_r loadr 0 board_earpiece iout={voutr/32}

* LOGIC DRIVERS
* The PWM logic sits on DVDD beside the IP, so its outputs reach hd_top through kit buffers.
Xbuf_pl pwm_l_in gnd gnd dvdd dvdd pwm_l sky130_fd_sc_hd__buf_4
Xbuf_pr pwm_r_in gnd gnd dvdd dvdd pwm_r sky130_fd_sc_hd__buf_4
Xbuf_offl off_l_in gnd gnd dvdd dvdd off_l sky130_fd_sc_hd__buf_4
Xbuf_offr off_r_in gnd gnd dvdd dvdd off_r sky130_fd_sc_hd__buf_4
Xbuf_clk clk_in gnd gnd dvdd dvdd pump_clk sky130_fd_sc_hd__buf_4
Xbuf_s0 soft0_in gnd gnd dvdd dvdd soft0 sky130_fd_sc_hd__buf_2
Xbuf_s1 soft1_in gnd gnd dvdd dvdd soft1 sky130_fd_sc_hd__buf_2
Xbuf_en en_in gnd gnd dvdd dvdd en sky130_fd_sc_hd__buf_2

* CHIP
Xchip dvdd pvdd gnd vneg pvddp gndp vnegp cfp cfn outl outr pwm_l pwm_r off_l off_r pump_clk soft0 soft1 en
+ pvdd_ok hd_top
* The logic input that the detector drives
Xbuf_pok pvdd_ok gnd gnd dvdd dvdd pvdd_ok_logic sky130_fd_sc_hd__buf_1
.ends
