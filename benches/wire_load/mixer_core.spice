.subckt mixer_core vdd vss gate_p gate_n src_p src_n tail lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 trim4 trim5
xgm gate_p gate_n src_p src_n drain_p drain_n vb_rf vss transconductor
xquad drain_p drain_n lo_p lo_n if_p if_n vb_lo vss switching_quad
xload vdd if_p if_n vss loads
xbias vdd iref tail vb_rf vb_lo nbias vss tail_bias
xdac if_p if_n nbias trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_dac

* WIRE LOAD
* The schematic core with the capacitances that mixer_iq_core carries until it is drawn,
* so that the mixer's benches show how near they come to the extracted core.
xwcore gate_p gate_n src_p src_n tail drain_p drain_n vdd vss wire_load_core
xwquad drain_p drain_n lo_p lo_n if_p if_n vdd vss wire_load_quad

.ends mixer_core
