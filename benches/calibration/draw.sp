offset calibration of the mixer model with the trim SAR on one mismatch draw
.param vdd = 1.8

* SUPPLY
vsupply vdd 0 {vdd}

* RF PORT, -40 DBM THROUGHOUT
vrfp rfsp 0 dc 0 sin(0 4.4721m 900e6)
vrfn rfsn 0 dc 0 sin(0 -4.4721m 900e6)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* LO, 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vlop losp 0 dc 0 sin(0 0.3 855e6)
vlon losn 0 dc 0 sin(0 -0.3 855e6)
rlop losp lo_p 50
rlon losn lo_n 50

* CLOCK AND RESET
* As in the start-up deck: rst_n starts high for 0.5 ns, because the Icarus shim misses a
* reset that is low from time zero, and is released at 515 ns.
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 515n 0 515.1n {vdd})

* SAR LOGIC
.include $ROOT/benches/sar_cosim.spice

* LOGIC TO MODEL PINS
* No kit cells here, so each bridge drives its pin through 200 ohm into the pin's wiring.
rt5 t5_b trim5 200
rt4 t4_b trim4 200
rt3 t3_b trim3 200
rt2 t2_b trim2 200
rt1 t1_b trim1 200
rt0 t0_b trim0 200
rmt mute_b mute 200
rck cclk_b comp_clk 200
rdn done_b done 200
ct5 trim5 0 5f
ct4 trim4 0 5f
ct3 trim3 0 5f
ct2 trim2 0 5f
ct1 trim1 0 5f
ct0 trim0 0 5f
cmt mute 0 20f
cck comp_clk 0 5f
cdn done 0 5f

* MIXER MODEL AND IF LOAD
* The card of the draw, a .model named draw, is included after the title line.
nmixer vdd 0 rf_p rf_n lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp draw
rifl if_p if_n 2k
cifl if_p if_n 1p
ccomp comp 0 5f

.control
pre_osdi $ROOT/build/model/mixer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set step = 100p
set stop = 1.4u
set start = 465n
save if_p if_n clock reset done
tran $step $stop $start $step
let ifd = v(if_p) - v(if_n)
let clk = v(clock)
let rst = v(reset)
let ready = v(done)
wrdata draw ifd clk rst ready
.endc
.end
