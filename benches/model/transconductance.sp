conversion transconductance of the mixer into IF pins held at their operating point
.include $ROOT/spice/mixer.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param hold = 1e9
.param hold_p = 0
.param hold_n = 0

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, -40 DBM, 50 OHM A SIDE
xport rf_p rf_n 0 rf_source

* MIXER
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f

* IF HOLD
* Open for the operating point, then 1 mohm to sources at the voltages it found.
rholdp if_p held_p {hold}
vholdp held_p 0 {hold_p}
rholdn if_n held_n {hold}
vholdn held_n 0 {hold_n}

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let hold_p = v(if_p)
let hold_n = v(if_n)
echo "IF held at $&hold_p V and $&hold_n V"
alterparam hold_p = $&hold_p
alterparam hold_n = $&hold_n
alterparam hold = 1m
reset
save rf_p rf_n vholdp#branch vholdn#branch
tran 10p 42.3n 0 10p
let rf = v(rf_p) - v(rf_n)
let current = (i(vholdp) - i(vholdn)) / 2
wrdata transconductance rf current
.endc
.end
