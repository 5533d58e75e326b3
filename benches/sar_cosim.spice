* SAR LOGIC THROUGH D_COSIM
* Analog inputs clock, reset and comp; bridged outputs t5_b .. t0_b, mute_b, done_b and
* cclk_b, each a logic level at 0 V or vdd. The including deck sets vdd.
* The SAR runs under its simulation-only d_cosim top, which steps every output through z,
* high and low in its first 3 ps so that d_cosim's record of the outputs is set (see
* rtl/cosim_prelude.sv). Those steps leave d_cosim at 0.3 ns, and the outputs are gated off
* until 1 ns, so the pins see the same thing whichever of them d_cosim drops.
abridge [clock reset comp] [clk_d rst_d comp_d] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asar [clk_d rst_d comp_d] [t5_c t4_c t3_c t2_c t1_c t0_c mute_c done_c cclk_c] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"] delay=300p

* PRELUDE GATE
venable enable 0 pwl(0 0 1n 0 1.001n {vdd})
aenable [enable] [enable_d] in_bridge
ag5 [t5_c enable_d] t5_d gate
ag4 [t4_c enable_d] t4_d gate
ag3 [t3_c enable_d] t3_d gate
ag2 [t2_c enable_d] t2_d gate
ag1 [t1_c enable_d] t1_d gate
ag0 [t0_c enable_d] t0_d gate
agm [mute_c enable_d] mute_d gate
agd [done_c enable_d] done_d gate
agk [cclk_c enable_d] cclk_d gate
.model gate d_and rise_delay=1p fall_delay=1p

* OUTPUT BRIDGES
adac [t5_d t4_d t3_d t2_d t1_d t0_d mute_d done_d cclk_d] [t5_b t4_b t3_b t2_b t1_b t0_b mute_b done_b cclk_b] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
