image rejection of the quadrature mixer at 900 and 810 MHz
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* BENCH QUADRATURE
* q_late_deg delays the Q LO beyond 90 degrees and q_scale scales its amplitude.
.param rf_frequency = 900e6
.param q_late_deg = 0
.param q_scale = 1

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, -40 DBM, 50 OHM A SIDE
vrfp rfsp 0 dc 0 sin(0 4.4721m {rf_frequency})
vrfn rfsn 0 dc 0 sin(0 -4.4721m {rf_frequency})
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* MIXER
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk comp_i comp_q mixer_iq
xfix vdd 0 lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk bench_fixture_iq
+ q_late_deg={q_late_deg} q_scale={q_scale}
ccompi comp_i 0 5f
ccompq comp_q 0 5f

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_p rf_n if_i_p if_i_n if_q_p if_q_n

* WANTED TONE
* The record is 240 to 262.222 ns, after the conversion bench's settling. The record
* before it is written too, so the post can see whether the IF is still moving. A 20 ps
* step moved the rejection of the two tt draws by 0.01 dB against 10 ps, at half the time.
tran 20p 262.4n 215n 20p
let rf = v(rf_p) - v(rf_n)
let ifi = v(if_i_p) - v(if_i_n)
let ifq = v(if_q_p) - v(if_q_n)
wrdata image_900 rf ifi ifq

* IMAGE TONE
* reset keeps the run's mismatch draw, so both tones see the same paths.
alterparam rf_frequency = 810e6
reset
tran 20p 262.4n 215n 20p
let rf = v(rf_p) - v(rf_n)
let ifi = v(if_i_p) - v(if_i_n)
let ifq = v(if_q_p) - v(if_q_n)
wrdata image_810 rf ifi ifq
.endc
.end
