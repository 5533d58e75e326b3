.subckt mixer_iq_core vdd vss gate_p gate_n src_p src_n tail lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
xgm gate_p gate_n src_p src_n drain_p drain_n vb_rf vss transconductor
xbias vdd iref tail vb_rf vb_lo nbias vss tail_bias

* QUADS ON ONE PAIR OF DRAINS
* Four gates share each drain node, so each path conducts in quarter-cycle windows.
xquadi drain_p drain_n lo_i_p lo_i_n if_i_p if_i_n vb_lo vss switching_quad
xquadq drain_p drain_n lo_q_p lo_q_n if_q_p if_q_n vb_lo vss switching_quad

* PATHS
xloadi vdd if_i_p if_i_n vss loads_iq
xloadq vdd if_q_p if_q_n vss loads_iq
xdaci if_i_p if_i_n nbias trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 vdd vss trim_dac_iq
xdacq if_q_p if_q_n nbias trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 vdd vss trim_dac_iq

* WIRE LOAD
* Until this core is drawn, the nets it shares with mixer_core carry that core's extracted
* capacitances, and each quad's LO and IF nets those of mixer_core's one quad.
xwcore gate_p gate_n src_p src_n tail drain_p drain_n vdd vss wire_load_core
xwquadi drain_p drain_n lo_i_p lo_i_n if_i_p if_i_n vdd vss wire_load_quad
xwquadq drain_p drain_n lo_q_p lo_q_n if_q_p if_q_n vdd vss wire_load_quad

.ends mixer_iq_core
