two-tone intermodulation of the mixer at 900 and 905 MHz
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The IM3 products sit 50 to 60 dB under the fundamentals, so the run is held to a tight
* tolerance and a fixed step, and a single-tone run at the same level shows the floor.
.option reltol=1e-5 klu

.param second = 1

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, TWO TONES, 50 OHM A SIDE
* Each tone has the envelope's open-circuit amplitude a side, so its available power is
* (2 a)^2 / (8 * 100 ohm): -37 dBm for 240 ns of settling and a 200 ns record, then
* -32 dBm for 60 ns of settling and a second 200 ns record.
venvelope envelope 0 pwl(0 6.3208m 440n 6.3208m 440.1n 11.240m)
brfp rfsp 0 v = v(envelope) * (sin(2 * pi * 900e6 * time) + {second} * sin(2 * pi * 905e6 * time))
brfn rfsn 0 v = -v(envelope) * (sin(2 * pi * 900e6 * time) + {second} * sin(2 * pi * 905e6 * time))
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
tran 5p 700.2n 0 5p
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata two_tone ifd level
destroy all

* SINGLE TONE FLOOR
alterparam second = 0
reset
tran 5p 700.2n 0 5p
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata single_tone ifd level
.endc
.end
