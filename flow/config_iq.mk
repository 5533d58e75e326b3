# Corners, port buffers and repair margins are trim_sar's.
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# DESIGN
export DESIGN_NAME     = trim_sar_iq
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/trim_sar.sv $(FLOW_DIR)/../rtl/trim_sar_iq.sv
export SDC_FILE        = $(FLOW_DIR)/constraint_iq.sdc

# FLOORPLAN
# Twice trim_sar's core at the same density: 150 sites by 26 rows.
export DIE_AREA        = 0 0 80 82
export CORE_AREA       = 5.52 5.44 74.52 76.16
