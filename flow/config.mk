# Tester on sky130hd

export DESIGN_NAME = tester
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tester.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/tester.sdc

# Read SystemVerilog with slang
export SYNTH_HDL_FRONTEND = slang

# abc takes its target in ps, and the flow would otherwise pass the SDC's
# period in ns unchanged.
export ABC_CLOCK_PERIOD_IN_PS = 488281

# Time and repair both corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Fix the run
export OR_SEED = 1
export NUM_CORES = 2
