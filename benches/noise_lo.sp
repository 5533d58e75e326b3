quad gate waveforms of the mixer with the LO on and the RF off
.include $ROOT/spice/mixer.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, NO SIGNAL
vrf rfsp rfsn dc 0
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50
rdcp rfsp 0 10meg noisy=0
rdcn rfsn 0 10meg noisy=0

* MIXER
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ANALYSES
.endc
.end
