current_design hd_pwm

# CLOCK
# 98.304 MHz
set period 10.1725
create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set budget [expr {0.2 * $period}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# Each budget counts from the mean clock arrival at the registers, so it follows the tree. Before the
# tree is built this gives plain -clock clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $budget $inputs
set_output_delay {*}$outside $budget $outputs

# ASYNCHRONOUS INPUTS
# pvdd_ok enters through the two-stage synchroniser pvdd_sync, so its path to the first stage is false.
set_false_path -from [get_ports pvdd_ok]
# rst_n keeps the port budget of the other inputs, so that recovery and removal are timed at every
# register and all of them leave reset on the same clock. Its release must come from the clk domain.
