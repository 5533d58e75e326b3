* I AND Q SAR LOGIC THROUGH D_COSIM
* Analog inputs clock, reset, comp_i and comp_q; bridged outputs ti5_b .. ti0_b, tq5_b .. tq0_b,
* mute_b, done_b and cclk_b, each a logic level at 0 V or vdd. The including deck sets vdd.
* The SARs run under their simulation-only d_cosim top, which steps every output through z,
* high and low in its first 3 ps so that d_cosim's record of the outputs is set (see
* rtl/cosim_prelude.sv). Those steps leave d_cosim at 0.3 ns, and the outputs are gated off
* until 1 ns, so the pins see the same thing whichever of them d_cosim drops.
abridge [clock reset comp_i comp_q] [clk_d rst_d compi_d compq_d] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asar [clk_d rst_d compi_d compq_d] [ti5_c ti4_c ti3_c ti2_c ti1_c ti0_c tq5_c tq4_c tq3_c tq2_c tq1_c tq0_c
+ mute_c done_c cclk_c] sar_iq
.model sar_iq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_iq_cosim.vvp"] delay=300p

* PRELUDE GATE
venable enable 0 pwl(0 0 1n 0 1.001n {vdd})
aenable [enable] [enable_d] in_bridge
agi5 [ti5_c enable_d] ti5_d gate
agi4 [ti4_c enable_d] ti4_d gate
agi3 [ti3_c enable_d] ti3_d gate
agi2 [ti2_c enable_d] ti2_d gate
agi1 [ti1_c enable_d] ti1_d gate
agi0 [ti0_c enable_d] ti0_d gate
agq5 [tq5_c enable_d] tq5_d gate
agq4 [tq4_c enable_d] tq4_d gate
agq3 [tq3_c enable_d] tq3_d gate
agq2 [tq2_c enable_d] tq2_d gate
agq1 [tq1_c enable_d] tq1_d gate
agq0 [tq0_c enable_d] tq0_d gate
agm [mute_c enable_d] mute_d gate
agd [done_c enable_d] done_d gate
agk [cclk_c enable_d] cclk_d gate
.model gate d_and rise_delay=1p fall_delay=1p

* OUTPUT BRIDGES
adac [ti5_d ti4_d ti3_d ti2_d ti1_d ti0_d tq5_d tq4_d tq3_d tq2_d tq1_d tq0_d mute_d done_d cclk_d]
+ [ti5_b ti4_b ti3_b ti2_b ti1_b ti0_b tq5_b tq4_b tq3_b tq2_b tq1_b tq0_b mute_b done_b cclk_b] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
