quasi-static noise of the mixer at held quad gates over one LO period
.include $ROOT/spice/mixer.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, ONE FLOATING SOURCE, 50 OHM A SIDE
vrf rfsp rfsn dc 0 ac 1
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50
rdcp rfsp 0 10meg noisy=0
rdcn rfsn 0 10meg noisy=0

* MIXER
* The LO sources are 0 V at the operating point. The quad's gates are held by the sources
* that replace vb_lo at their bias resistors.
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f

* DRAIN CURRENT FOR THE TRANSFER
* Top-level nodes named as the core's drain nets join them after the subcircuits are expanded.
iinj xdut.xcore.drain_n xdut.xcore.drain_p dc 0 ac 0

* KLU breaks .noise, so this deck keeps the default sparse solver.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
* ANALYSES
.endc
.end
