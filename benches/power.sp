supply power of the mixer in normal operation
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, -40 DBM
xport rf_p rf_n 0 rf_source

* MIXER
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f


* KLU runs the extracted core faster than the default sparse solver.
.option klu
.control
set num_threads=1
save i(v.xsupply.vsupply) xsupply.supply
tran 20p 284.5n 0 20p

* Two coherent records of 22.222 ns after 240 ns of settling with the LO on
meas tran supply_current avg i(v.xsupply.vsupply) from=240n to=284.4444n
meas tran supply_voltage avg v(xsupply.supply) from=240n to=284.4444n
let power = -supply_current * supply_voltage * 1000
echo "power_mw = $&power"
.endc
.end
