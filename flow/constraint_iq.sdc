# CLOCKS
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# Both comparators are clocked from the comp_clk pin, so their decisions are
# timed from that pin's rising edge (the falling edge of clk after the gates).
# As a clock, comp_clk gets no output delay.
create_generated_clock -name comp_clk -source [get_ports clk] -combinational \
    -invert [get_ports comp_clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Outputs drive the kit buffers that sit in front of the analog pins
# (buf_1 for trim, buf_8 for mute, buf_2 for comp_clk), plus their wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISIONS
# Each latch is taken to settle within 20 ns of comp_clk rising, which leaves
# the logic about 5 ns of the low half of clk before the capturing edge.
set_input_delay -clock comp_clk -max 20.0 [get_ports {comp_i comp_q}]
set_input_delay -clock comp_clk -min 0.0 [get_ports {comp_i comp_q}]

# RESET
# rst_n is asynchronous and its release passes each SAR's two-flop
# synchroniser, so any arrival is safe. It is still timed as if launched from
# a register on clk, which bounds its path and keeps the synchronisers'
# recovery and removal checks in the reports.
set_input_delay -clock clk -max [expr {$period / 2}] [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# ANALOG OUTPUTS
# A new trim code must reach its DAC 5 ns after the edge, so that the IF can
# settle before the comparator evaluates. mute and done get the same budget.
set_output_delay -clock clk -max [expr {$period - 5.0}] [get_ports {trim_i[*] trim_q[*] mute done}]
set_output_delay -clock clk -min 0.0 [get_ports {trim_i[*] trim_q[*] mute done}]
