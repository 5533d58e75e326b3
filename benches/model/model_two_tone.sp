two-tone intermodulation of the Verilog-A model at 900 and 905 MHz
.param vdd = 1.8
.param second = 1

.option reltol=1e-6

* SUPPLY
vsupply vdd 0 {vdd}

* RF PORT, TWO TONES, 50 OHM A SIDE
* The levels and records of the extracted core's two-tone: -37 dBm a tone, then -32 dBm,
* each ending in a 200 ns record.
venvelope envelope 0 pwl(0 6.3208m 440n 6.3208m 440.1n 11.240m)
brfp rfsp 0 v = v(envelope) * (sin(2 * pi * 900e6 * time) + {second} * sin(2 * pi * 905e6 * time))
brfn rfsn 0 v = -v(envelope) * (sin(2 * pi * 900e6 * time) + {second} * sin(2 * pi * 905e6 * time))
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
save if_p if_n envelope

* TWO TONES
tran 5p 700.2n 0 5p
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata model_two_tone ifd level
destroy all

* SINGLE TONE FLOOR
alterparam second = 0
reset
tran 5p 700.2n 0 5p
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata model_single_tone ifd level
.endc
.end
