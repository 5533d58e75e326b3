start-up calibration and conversion of the whole mixer with the SAR logic
.include $ROOT/spice/mixer_core.spice
.include $ROOT/spice/mixer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY RAMP AND REFERENCE
vsupply supply 0 pwl(0 0 50n {vdd})
rsupply supply vdd 0.5
cdecap vdd 0 100p
vreference refsupply 0 pwl(0 0 50n {vdd})
iref refsupply iref pwl(0 0 50n 100u)

* RF PORT, -40 DBM THROUGHOUT
vrfp rfsp 0 dc 0 sin(0 4.472m 900e6)
vrfn rfsn 0 dc 0 sin(0 -4.472m 900e6)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* LO, 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vlop losp 0 dc 0 sin(0 0.3 855e6)
vlon losn 0 dc 0 sin(0 -0.3 855e6)
rlop losp lo_p 50
rlon losn lo_n 50

* CLOCK AND RESET
* Rising clock edges fall at 5 ns + k * 50 ns. rst_n starts high for 0.5 ns, because the
* Icarus shim misses a reset that is low from time zero, and is released at 615 ns, 10 ns
* after an edge and once the gate bias networks have settled.
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 615n 0 615.1n {vdd})

* SAR LOGIC
* inputs [clk rst_n comp], outputs [trim5 .. trim0 mute done comp_clk]
abridge [clock reset comp] [clk_d rst_d comp_d] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
asar [clk_d rst_d comp_d] [t5_d t4_d t3_d t2_d t1_d t0_d mute_d done_d cclk_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=300p
adac [t5_d t4_d t3_d t2_d t1_d t0_d mute_d done_d cclk_d] [t5_b t4_b t3_b t2_b t1_b t0_b mute_b done_b cclk_b] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p

* The bridges drive through 200 ohm, which also keeps the solver off their ideal edges.
rt5 t5_b t5_l 200
rt4 t4_b t4_l 200
rt3 t3_b t3_l 200
rt2 t2_b t2_l 200
rt1 t1_b t1_l 200
rt0 t0_b t0_l 200
rmt mute_b mute_l 200
rdn done_b done 200
rck cclk_b cclk_l 200
cdn done 0 5f

* LOGIC TO ANALOG PINS THROUGH KIT CELLS
xt5 t5_l 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xt4 t4_l 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xt3 t3_l 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xt2 t2_l 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xt1 t1_l 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xt0 t0_l 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xmt mute_l 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8
xck cclk_l 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_2

* MIXER AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
rifl if_p if_n 2k
cifl if_p if_n 1p
ccomp comp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_p rf_n if_p if_n clock reset done
tran 10p 1200n 0 10p
let rf = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
let clk = v(clock)
let rst = v(reset)
let ready = v(done)
wrdata startup rf ifd clk rst ready
.endc
.end
