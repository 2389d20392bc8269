export DESIGN_NAME = hd_pwm
export PLATFORM = sky130hd

export HD_PWM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# SOURCES
export VERILOG_FILES = $(HD_PWM_ROOT)/rtl/hd_pwm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HD_PWM_ROOT)/flow/hd_pwm.sdc
# SDC_FILE is unset in the later stages, so the clock tree step reads the SDC under this name.
export HD_PWM_SDC = $(SDC_FILE)
# The SDC computes its period, which the flow's own parse of the file would miss.
export ABC_CLOCK_PERIOD_IN_PS = 10172

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
# The port budgets move with the tree, so repair after it runs only once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HD_PWM_ROOT)/flow/post_cts.tcl
