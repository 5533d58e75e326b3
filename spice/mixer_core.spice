.subckt mixer_core vdd vss gate_p gate_n src_p src_n tail lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 trim4 trim5
xgm gate_p gate_n src_p src_n drain_p drain_n vb_rf vss transconductor
xquad drain_p drain_n lo_p lo_n if_p if_n vb_lo vss switching_quad
xload vdd if_p if_n vss loads
xbias vdd iref tail vb_rf vb_lo nbias vss tail_bias
xdac if_p if_n nbias trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trim_dac

.ends mixer_core
