Output prelude of the SAR's d_cosim top, as the start-up deck drives it

* SAR PORT ORDER
* inputs  [clk rst_n comp]
* outputs [trim5 trim4 trim3 trim2 trim1 trim0 mute done comp_clk]
* Clock and reset as in the start-up deck, rst_n released at 115 ns; comp
* toggles so that the search moves every output.

.param vdd=1.8
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 115n 0 115.1n {vdd})
vcomp compa 0 pulse(0 {vdd} 7n 1n 1n 60n 137n)
abridge [clock reset compa] [clk_d rst_d comp_d] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asar [clk_d rst_d comp_d] [t5_c t4_c t3_c t2_c t1_c t0_c mute_c done_c cclk_c] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"] delay=300p

* GATE, AS IN THE START-UP DECK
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
adac [t5_d t4_d t3_d t2_d t1_d t0_d mute_d done_d cclk_d] [t5_b t4_b t3_b t2_b t1_b t0_b mute_b done_b cclk_b] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
r5 t5_b 0 1k
r4 t4_b 0 1k
r3 t3_b 0 1k
r2 t2_b 0 1k
r1 t1_b 0 1k
r0 t0_b 0 1k
rm mute_b 0 1k
rd done_b 0 1k
rc cclk_b 0 1k

.control
tran 10p 700n 0 10p
eprvcd t5_c t4_c t3_c t2_c t1_c t0_c mute_c done_c cclk_c t5_d t4_d t3_d t2_d t1_d t0_d mute_d done_d cclk_d > cosim_prelude.vcd
.endc
.end
