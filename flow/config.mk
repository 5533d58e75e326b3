FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = trim_sar
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Both views are cold. Near 1.6 V the kit's ss view at -40 C is slower than
# the one at 100 C, and its ff view at -40 C leaves the least hold slack.
# Synthesis still maps on the platform's tt view.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 5.52 5.44 54.28 54.4
export PLACE_DENSITY   = 0.55

# PORT BUFFERS
# Left to itself the flow buffers the ports with clkdlybuf4s15_1, a slow delay
# cell that Magic's full DRC style marks for licon.8a.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.2
