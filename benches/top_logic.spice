* hd_pwm in d_cosim for up to three boards. The including deck defines the model
* hd_pwm_logic with its code files, and the sources rst_in and en_in.

* One threshold for both levels, because a bridge input between two thresholds
* reaches the logic as x, and 0 to x to 1 is two edges in Verilog.
Acontrol [rst_in en_in] [rst_d en_d] control_bridge
.model control_bridge adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p)

Alogic [rst_d en_d]
+ [pl0_d pr0_d off0_d ck0_d s1_0_d s0_0_d clip0_d take0_d
+  pl1_d pr1_d off1_d ck1_d s1_1_d s0_1_d clip1_d take1_d
+  pl2_d pr2_d off2_d ck2_d s1_2_d s0_2_d clip2_d take2_d] hd_pwm_logic

* Outputs reach each board's kit buffers through 0.2 ns edges.
Aout0 [pl0_d pr0_d off0_d ck0_d s0_0_d s1_0_d] [pl0 pr0 off0 ck0 s0_0 s1_0] out_bridge
Aout1 [pl1_d pr1_d off1_d ck1_d s0_1_d s1_1_d] [pl1 pr1 off1 ck1 s0_1 s1_1] out_bridge
Aout2 [pl2_d pr2_d off2_d ck2_d s0_2_d s1_2_d] [pl2 pr2 off2 ck2 s0_2 s1_2] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
