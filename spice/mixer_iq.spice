.subckt mixer_iq vdd vss rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk comp_i comp_q
xmute rf_p rf_n gate_p gate_n mute vdd vss rf_mute
xmatch rf_p rf_n gate_p gate_n vss input_match
xcore vdd vss gate_p gate_n src_p src_n tail lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 mixer_iq_core
xcoil src_p src_n tail degeneration_coils
xcompi if_i_p if_i_n comp_clk comp_i vdd vss comparator
xcompq if_q_p if_q_n comp_clk comp_q vdd vss comparator

* WIRE LOAD
* Pins of the core to the off-core parts, as in mixer.
cwgp gate_p vss 50f
cwgn gate_n vss 50f
cwsp src_p vss 50f
cwsn src_n vss 50f
.ends mixer_iq
