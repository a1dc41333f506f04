export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(SHIMRA_ROOT)/rtl/dwa.sv
export SDC_FILE = $(SHIMRA_ROOT)/flow/dwa.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# the platform has only the typical Liberty; repair at both of signoff's corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the flow reads the SDC's period as ps otherwise
export ABC_CLOCK_PERIOD_IN_PS = 50000

# buf_2 in place of the default clkdlybuf4s15_1 (about 0.47 ns slow) on every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
