two-tone intermodulation of the mixer at 900 and 915 MHz, read at the loaded IF
.include $ROOT/spice/mixer.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The IM3 products sit 50 to 60 dB under the fundamentals, so the run is held to a tight
* tolerance and a fixed step, and a single-tone run at the same levels shows the floor.
.option reltol=1e-5 klu

.param second = 1

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, TWO TONES, 50 OHM A SIDE
* 15 MHz apart, the tones, the LO and every IF product repeat in 66.667 ns, a third of
* the 900 and 905 MHz pair's record. Each tone is -37 dBm for 30 ns of settling and a
* record, then -32 dBm for 20 ns of settling and a second record.
venvelope envelope 0 pwl(0 6.3208m 96.667n 6.3208m 96.767n 11.240m)
brfp rfsp 0 v = v(envelope) * (sin(2 * pi * 900e6 * time) + {second} * sin(2 * pi * 915e6 * time))
brfn rfsn 0 v = -v(envelope) * (sin(2 * pi * 900e6 * time) + {second} * sin(2 * pi * 915e6 * time))
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* MIXER
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save if_p if_n envelope

* TWO TONES
tran 5p 183.4n 0 5p
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata two_tone ifd level
destroy all

* SINGLE TONE FLOOR
alterparam second = 0
reset
tran 5p 183.4n 0 5p
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata single_tone ifd level
.endc
.end
