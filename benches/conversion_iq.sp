conversion gain and input compression of each path of the quadrature mixer
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, 50 OHM A SIDE
* The five levels and their timing are those of the mixer's conversion bench: -40, -19, -16,
* -13 and -10 dBm, each ending with a coherent 22.222 ns record.
venvelope envelope 0 pwl(0 4.4721m 322.2222n 4.4721m 322.3222n 50.178m 404.4444n 50.178m
+ 404.5444n 70.879m 486.6666n 70.879m 486.7666n 100.12m 568.8888n 100.12m 568.9888n 141.42m)
brfp rfsp 0 v = v(envelope) * sin(2 * pi * 900e6 * time)
brfn rfsn 0 v = -v(envelope) * sin(2 * pi * 900e6 * time)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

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
set wr_singlescale
set wr_vecnames
save rf_p rf_n if_i_p if_i_n if_q_p if_q_n envelope xdut.xcore.drain_p xdut.xcore.drain_n

* A 20 ps step, where the mixer's bench takes 10 ps, halves the run. At ss_cold it moved the
* gain by 0.007 dB, P1dB by 0.03 dB and the smallest quad Vds by 3 mV.
tran 20p 651.2n 0 20p
let rf = v(rf_p) - v(rf_n)
let ifi = v(if_i_p) - v(if_i_n)
let ifq = v(if_q_p) - v(if_q_n)
let level = v(envelope)

* QUAD DRAIN-SOURCE VOLTAGES
* Each IF node meets both drain nodes through one device of its quad.
let vds_ip_p = v(if_i_p) - v(xdut.xcore.drain_p)
let vds_ip_n = v(if_i_p) - v(xdut.xcore.drain_n)
let vds_in_p = v(if_i_n) - v(xdut.xcore.drain_p)
let vds_in_n = v(if_i_n) - v(xdut.xcore.drain_n)
let vds_qp_p = v(if_q_p) - v(xdut.xcore.drain_p)
let vds_qp_n = v(if_q_p) - v(xdut.xcore.drain_n)
let vds_qn_p = v(if_q_n) - v(xdut.xcore.drain_p)
let vds_qn_n = v(if_q_n) - v(xdut.xcore.drain_n)
wrdata conversion_iq rf ifi ifq level vds_ip_p vds_ip_n vds_in_p vds_in_n vds_qp_p vds_qp_n vds_qn_p vds_qn_n
.endc
.end
