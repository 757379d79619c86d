flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
kit_lib := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = arasha_phases
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/arasha_phases.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/arasha_phases.sdc

# the flow reads the period from the SDC as picoseconds, which sky130 gives in ns
export ABC_CLOCK_PERIOD_IN_PS = 3125

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# port budgets count from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl
export PHASES_SDC = $(SDC_FILE)

# the final session's worst slack at each corner, for the flow bench
export POST_FINAL_REPORT_TCL = $(flow_dir)/corners.tcl

# the flow picks a delay cell (clkdlybuf4s15_1) for port buffers, whose slow
# edges would reach the switch drivers, so the ports get plain buffers
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan
export DIE_AREA = 0 0 44 44
export CORE_AREA = 4 4 40 40
export PLACE_DENSITY = 0.5

# one thread and a fixed router seed, so that every run gives the same layout
export NUM_CORES = 1
export OR_SEED = 1
