Trim SAR through d_cosim around a behavioural offset loop

* SAR PORT ORDER
* inputs  [clk rst_n comp]
* outputs [trim5 trim4 trim3 trim2 trim1 trim0 mute done comp_clk]
* The Icarus shim maps a vector port most significant bit first.

.param vdd=1.8
.param trim_step=1.2m
.param offset_a=13m
* offset_b is -27.4 mV because -27 mV with a 1.2 mV step would sit exactly on
* the decision at code 9.
.param offset_b=-27.4m
.param offset_c=45m

* CLOCK AND RESET
* Rising clock edges are at 5 ns + k * 50 ns. Every release comes 10 ns
* after a rising edge, and the last assertion lands inside a search.
* rst_n starts high for 0.5 ns because the Icarus shim writes the first input
* values before the always blocks wait on them. A reset that is low from time
* zero would only take effect at the first clock edge.
vclk clk_a 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vrst rstn_a 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 215n 0 215.1n {vdd} 1113n {vdd} 1113.1n 0
+ 1415n 0 1415.1n {vdd} 2333n {vdd} 2333.1n 0 2515n 0 2515.1n {vdd} 2787n {vdd}
+ 2787.1n 0 2915n 0 2915.1n {vdd})

abridge [clk_a rstn_a] [clk rst_n] in_bridge
.model in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=20p fall_delay=20p

* SAR
asar [clk rst_n comp] [trim5 trim4 trim3 trim2 trim1 trim0 mute done comp_clk] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar_cosim.vvp"] delay=300p

adac [trim5 trim4 trim3 trim2 trim1 trim0 mute done comp_clk comp]
+ [trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a mute_a done_a comp_clk_a comp_a] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* OFFSET LOOP
* The IF offset steps only while reset holds.
voffset v0 0 pwl(0 {offset_a} 1200n {offset_a} 1201n {offset_b} 2400n {offset_b}
+ 2401n {offset_c})
bcode code 0 v=(32*v(trim5_a) + 16*v(trim4_a) + 8*v(trim3_a) + 4*v(trim2_a)
+ + 2*v(trim1_a) + v(trim0_a)) / {vdd}
boffset ofs_raw 0 v=v(v0) - {trim_step}*(v(code) - 31.5)
rif ofs_raw ofs 1k
cif ofs 0 2p

* COMPARATOR
* The decision is taken at the rising edge of comp_clk and held until the next one.
athreshold [ofs] [above] threshold
.model threshold adc_bridge in_low=0 in_high=0 rise_delay=20p fall_delay=20p
alatch above comp_clk null null comp nc_comp_n latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
tran 0.1n 3800n 0 0.5n
wrdata cosim_smoke.dat v(clk_a) v(rstn_a) v(v0) v(ofs) v(code) v(trim5_a) v(trim4_a)
+ v(trim3_a) v(trim2_a) v(trim1_a) v(trim0_a) v(mute_a) v(done_a) v(comp_clk_a) v(comp_a)
.endc

.end
