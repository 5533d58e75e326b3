supply power of the quadrature mixer in normal operation
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, -40 DBM
xport rf_p rf_n 0 rf_source

* MIXER
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk comp_i comp_q mixer_iq
xfix vdd 0 lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk bench_fixture_iq
ccompi comp_i 0 5f
ccompq comp_q 0 5f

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
