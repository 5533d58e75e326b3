Output prelude of the SAR's d_cosim top, as the start-up deck drives it

* SAR PORT ORDER
* inputs  [clk rst_n comp]
* outputs [trim5 trim4 trim3 trim2 trim1 trim0 mute done comp_clk]
* Clock and reset as in the start-up deck, rst_n released at 115 ns; comp
* toggles so that the search moves every output.

.param vdd=1.8
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 115n 0 115.1n {vdd})
vcomp comp 0 pulse(0 {vdd} 7n 1n 1n 60n 137n)
.include $ROOT/benches/sar_cosim.spice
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
