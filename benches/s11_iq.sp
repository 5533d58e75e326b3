input reflection of the quadrature mixer with both LOs held at balance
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
* With no LO amplitude every quad gate sits at vb_lo, so both quads are at balance.
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk comp_i comp_q mixer_iq
xfix vdd 0 lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk bench_fixture_iq lo_amplitude=0
ccompi comp_i 0 5f
ccompq comp_q 0 5f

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
