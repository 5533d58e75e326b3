input reflection of the mixer with the LO held at balance
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, 1 V DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vrfp rfsp 0 dc 0 ac 0.5
vrfn rfsn 0 dc 0 ac 0.5 180
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* MIXER
* With no LO amplitude both quad gates sit at vb_lo, so the quad is at balance.
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture lo_amplitude=0
ccomp comp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 41 700e6 1100e6
let port = v(rf_p) - v(rf_n)
let source = v(rfsp) - v(rfsn)
wrdata s11_ac port source
.endc
.end
