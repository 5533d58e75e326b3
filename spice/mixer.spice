.subckt mixer vdd vss rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp
xmute rf_p rf_n gate_p gate_n mute vdd vss rf_mute
xmatch rf_p rf_n gate_p gate_n vss input_match
xcore vdd vss gate_p gate_n src_p src_n tail lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 trim4 trim5 mixer_core
xcoil src_p src_n tail degeneration_coils
xcomp if_p if_n comp_clk comp vdd vss comparator

* WIRE LOAD
* Pins of the core to the off-core parts.
cwgp gate_p vss 50f
cwgn gate_n vss 50f
cwsp src_p vss 50f
cwsn src_n vss 50f
.ends mixer
