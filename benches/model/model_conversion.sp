conversion gain and input compression of the Verilog-A model
.param vdd = 1.8

* SUPPLY
vsupply vdd 0 {vdd}

* RF PORT, 50 OHM A SIDE
* The conversion bench's five levels: -40, -19, -16, -13 and -10 dBm.
venvelope envelope 0 pwl(0 4.4721m 322.2222n 4.4721m 322.3222n 50.178m 404.4444n 50.178m
+ 404.5444n 70.879m 486.6666n 70.879m 486.7666n 100.12m 568.8888n 100.12m 568.9888n 141.42m)
brfp rfsp 0 v = v(envelope) * sin(2 * pi * 900e6 * time)
brfn rfsn 0 v = -v(envelope) * sin(2 * pi * 900e6 * time)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* LO, 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vlop losp 0 dc 0 sin(0 0.3 855e6)
vlon losn 0 dc 0 sin(0 -0.3 855e6)
rlop losp lo_p 50
rlon losn lo_n 50

* CODE 32, MUTE OFF, COMPARATOR IDLE
vhigh high 0 {vdd}
rt5 high trim5 200
rt4 0 trim4 200
rt3 0 trim3 200
rt2 0 trim2 200
rt1 0 trim1 200
rt0 0 trim0 200
rmt 0 mute 200
rck 0 comp_clk 200

* MODEL AND IF LOAD
nmixer vdd 0 rf_p rf_n lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer_fit
rifl if_p if_n 2k
cifl if_p if_n 1p

.control
pre_osdi $ROOT/build/model/mixer.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_p rf_n if_p if_n envelope
tran 5p 651.2n 0 5p
let rf = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata model_conversion rf ifd level
.endc
.end
