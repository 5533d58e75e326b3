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
vclk clock 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vrst reset 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 215n 0 215.1n {vdd} 1113n {vdd} 1113.1n 0
+ 1415n 0 1415.1n {vdd} 2333n {vdd} 2333.1n 0 2515n 0 2515.1n {vdd} 2787n {vdd}
+ 2787.1n 0 2915n 0 2915.1n {vdd})

* SAR
.include $ROOT/benches/sar_cosim.spice

* OFFSET LOOP
* The IF offset steps only while reset holds.
voffset v0 0 pwl(0 {offset_a} 1200n {offset_a} 1201n {offset_b} 2400n {offset_b}
+ 2401n {offset_c})
bcode code 0 v=(32*v(t5_b) + 16*v(t4_b) + 8*v(t3_b) + 4*v(t2_b)
+ + 2*v(t1_b) + v(t0_b)) / {vdd}
boffset ofs_raw 0 v=v(v0) - {trim_step}*(v(code) - 31.5)
rif ofs_raw ofs 1k
cif ofs 0 2p

* COMPARATOR
* The decision is taken at the rising edge of comp_clk and held until the next one.
athreshold [ofs] [above] threshold
.model threshold adc_bridge in_low=0 in_high=0 rise_delay=20p fall_delay=20p
aclock [cclk_b] [comp_clk] in_bridge
alatch above comp_clk null null decision nc_decision_n latch
adecision [decision] [comp] out_bridge
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames
tran 0.1n 3800n 0 0.5n
wrdata cosim_smoke.dat v(clock) v(reset) v(v0) v(ofs) v(code) v(t5_b) v(t4_b)
+ v(t3_b) v(t2_b) v(t1_b) v(t0_b) v(mute_b) v(done_b) v(cclk_b) v(comp)
.endc

.end
