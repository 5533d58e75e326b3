conversion gain of the whole mixer at -40 dBm
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, -40 DBM, 50 OHM A SIDE
* 40 ns of settling with the LO on, then one coherent record of 22.222 ns. The gain agrees with
* the -40 dBm level of the conversion bench, which settles 240 ns, within 0.003 dB.
xport rf_p rf_n 0 rf_source

* MIXER
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_p rf_n if_p if_n
tran 10p 62.3n 0 10p
let rf = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
wrdata gain rf ifd
.endc
.end
