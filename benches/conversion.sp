conversion gain and input compression of the mixer
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, 50 OHM A SIDE
* One run holds five levels. The first settles for 240 ns with the LO on, and every
* later step settles for 60 ns, so each level ends with a coherent 22.222 ns record
* of 20 RF, 19 LO and 1 IF cycle. The envelope is the open-circuit amplitude a side,
* and the available power is (2 a)^2 / (8 * 100 ohm): -40, -19, -16, -13 and -10 dBm.
* The upper four are 3 dB apart, so P1dB is bracketed within 3 dB anywhere from -19 to -10 dBm.
venvelope envelope 0 pwl(0 4.4721m 322.2222n 4.4721m 322.3222n 50.178m 404.4444n 50.178m
+ 404.5444n 70.879m 486.6666n 70.879m 486.7666n 100.12m 568.8888n 100.12m 568.9888n 141.42m)
brfp rfsp 0 v = v(envelope) * sin(2 * pi * 900e6 * time)
brfn rfsn 0 v = -v(envelope) * sin(2 * pi * 900e6 * time)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* MIXER
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f


* KLU runs the extracted core faster than the default sparse solver.
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_p rf_n if_p if_n envelope
tran 10p 651.2n 0 10p
let rf = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
let level = v(envelope)
wrdata conversion rf ifd level
.endc
.end
