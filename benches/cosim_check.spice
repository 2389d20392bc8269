hd_pwm through d_cosim, bridges and sc_hd buffers, fixed codes
.include board.spice

* SUPPLY
Xdvdd dvdd 0 board_supply volts={dvdd}

* RESET AND ENABLE
Vrst rst_in 0 pwl(0 0 20n 0 20.2n {dvdd})
Ven en_in 0 {dvdd}
* PVDD is taken as present throughout.
Vpvdd_ok pvdd_ok_in 0 {dvdd}
* One threshold for both levels, because a bridge input between two thresholds
* reaches the logic as x, and 0 to x to 1 is two edges in Verilog.
Acontrol [rst_in en_in pvdd_ok_in] [rst_d en_d pvdd_ok_d] control_bridge
.model control_bridge adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p)

* LOGIC
* The master clock runs inside the cosim image, with ramp low. Status bits in order:
* pwm_l pwm_r off_l pump_clk soft1 soft0 clip take.
Alogic [rst_d en_d pvdd_ok_d] [pwm_l_d pwm_r_d off_d pump_clk_d soft1_d soft0_d clip_d take_d b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7] hd_pwm_logic
.model hd_pwm_logic d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/cosim/hd_pwm_cosim.vvp" "+codes0:$ROOT/tests/cases/cosim_check_codes.txt" "+offset:16"]

* BRIDGES AND BUFFERS
Aout [pwm_l_d pwm_r_d off_d pump_clk_d take_d] [pwm_l_a pwm_r_a off_a pump_clk_a take_a] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
Xbuf_l pwm_l_a 0 0 dvdd dvdd pwm_l sky130_fd_sc_hd__buf_4
Xbuf_r pwm_r_a 0 0 dvdd dvdd pwm_r sky130_fd_sc_hd__buf_4
Xbuf_off off_a 0 0 dvdd dvdd off sky130_fd_sc_hd__buf_4
Xbuf_pump pump_clk_a 0 0 dvdd dvdd pump_clk sky130_fd_sc_hd__buf_4
Xbuf_take take_a 0 0 dvdd dvdd take sky130_fd_sc_hd__buf_4

* LOADS
* 20 fF stands in for the input inverter of a level shifter and its wire.
Cload_l pwm_l 0 20f
Cload_r pwm_r 0 20f
Cload_off off 0 20f
Cload_pump pump_clk 0 20f
Cload_take take 0 20f

.save v(dvdd) v(pwm_l) v(pwm_r) v(off) v(pump_clk) v(take)

.control
set num_threads=1
tran 0.1n 4.2u 0 1n

* EDGES
let half = v(dvdd)[0]/2
let tick = 1/98.304e6
let take1 = -1
let take2 = -1
let take3 = -1
let off_fall = -1
let pump_rise = -1
let pump_fall = -1
let rise_l3 = -1
let fall_l3 = -1
let rise_l4 = -1
let fall_l4 = -1
let rise_r3 = -1
let fall_r3 = -1
meas tran take1 when v(take)=half rise=1
meas tran take2 when v(take)=half rise=2
meas tran take3 when v(take)=half rise=3
meas tran off_fall when v(off)=half fall=1
meas tran pump_rise when v(pump_clk)=half rise=1
meas tran pump_fall when v(pump_clk)=half fall=1
meas tran rise_l3 when v(pwm_l)=half rise=3
meas tran fall_l3 when v(pwm_l)=half fall=3
meas tran rise_l4 when v(pwm_l)=half rise=4
meas tran fall_l4 when v(pwm_l)=half fall=4
meas tran rise_r3 when v(pwm_r)=half rise=3
meas tran fall_r3 when v(pwm_r)=half fall=3
compose edges values $&take1 $&take2 $&take3 $&off_fall $&pump_rise $&pump_fall $&rise_l3 $&fall_l3 $&rise_l4 $&fall_l4 $&rise_r3 $&fall_r3
if vecmin(edges) < 0
  echo "ERROR: an edge measure failed"
  quit 1
end

* FIGURES
* Carrier 3 plays line 2 of the code file, (10, 27) left and (2, 5) right.
let carrier_mhz = 1e-6/(fall_l4 - fall_l3)
let take_mhz = 1e-6/(take3 - take2)
let off_tick = (off_fall - take1)/tick
let pump_rise_tick = (pump_rise - take1)/tick
let pump_fall_tick = (pump_fall - take1)/tick
let rise_tick_l = (rise_l3 - take3)/tick
let fall_tick_l = (fall_l3 - take3)/tick
let pulse_ticks_l = (fall_l3 - rise_l3)/tick
let step_ticks_l = (fall_l4 - rise_l4)/tick - pulse_ticks_l
let rise_tick_r = (rise_r3 - take3)/tick
let fall_tick_r = (fall_r3 - take3)/tick
let pulse_ticks_r = (fall_r3 - rise_r3)/tick
echo "carrier_mhz = $&carrier_mhz"
echo "take_mhz = $&take_mhz"
echo "off_tick = $&off_tick"
echo "pump_rise_tick = $&pump_rise_tick"
echo "pump_fall_tick = $&pump_fall_tick"
echo "rise_tick_l = $&rise_tick_l"
echo "fall_tick_l = $&fall_tick_l"
echo "pulse_ticks_l = $&pulse_ticks_l"
echo "step_ticks_l = $&step_ticks_l"
echo "rise_tick_r = $&rise_tick_r"
echo "fall_tick_r = $&fall_tick_r"
echo "pulse_ticks_r = $&pulse_ticks_r"
.endc
.end
