start-up calibration of both paths and conversion of the whole quadrature mixer with the SAR logic
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY RAMP AND REFERENCE
* The DC values serve the balance operating point, and the transient ramps from 0 V.
vsupply supply 0 dc {vdd} pwl(0 0 50n {vdd})
rsupply supply vdd 0.5
cdecap vdd 0 100p
vreference refsupply 0 dc {vdd} pwl(0 0 50n {vdd})
iref refsupply iref dc 100u pwl(0 0 50n 100u)

* RF PORT, -40 DBM THROUGHOUT
xport rf_p rf_n 0 rf_source

* QUADRATURE LO, EACH 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
* The DC values of 0 V serve the balance operating point.
vloip loisp 0 dc 0 sin(0 0.3 855e6)
vloin loisn 0 dc 0 sin(0 -0.3 855e6)
vloqp loqsp 0 dc 0 sin(0 0.3 855e6 0 0 -90)
vloqn loqsn 0 dc 0 sin(0 -0.3 855e6 0 0 -90)
rloip loisp lo_i_p 50
rloin loisn lo_i_n 50
rloqp loqsp lo_q_p 50
rloqn loqsn lo_q_n 50

* CLOCK AND RESET
* Rising clock edges fall at 5 ns + k * 50 ns. rst_n starts high for 0.5 ns, because the
* Icarus shim misses a reset that is low from time zero, and is released at 515 ns, 10 ns
* after an edge and once the gate bias networks have settled, as in the mixer's start-up
* bench. The first trial is evaluated 215 ns after the release, and the muted record
* starts 50 ns after it.
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 515n 0 515.1n {vdd})

* SAR LOGIC
.include $ROOT/benches/sar_iq_cosim.spice

* The bridges drive through 200 ohm, which also keeps the solver off their ideal edges.
* The bridges are low at the operating point, so the hold sources lift both trim5 bits and
* mute there to give code 32 on both paths with the mute on. They are 0 V throughout the
* transient.
rti5 ti5_b ti5_h 200
vholdi5 ti5_l ti5_h dc {vdd} pwl(0 0 1n 0)
rtq5 tq5_b tq5_h 200
vholdq5 tq5_l tq5_h dc {vdd} pwl(0 0 1n 0)
rti4 ti4_b ti4_l 200
rti3 ti3_b ti3_l 200
rti2 ti2_b ti2_l 200
rti1 ti1_b ti1_l 200
rti0 ti0_b ti0_l 200
rtq4 tq4_b tq4_l 200
rtq3 tq3_b tq3_l 200
rtq2 tq2_b tq2_l 200
rtq1 tq1_b tq1_l 200
rtq0 tq0_b tq0_l 200
rmt mute_b mute_h 200
vholdm mute_l mute_h dc {vdd} pwl(0 0 1n 0)
rdn done_b done 200
rck cclk_b cclk_l 200
cdn done 0 5f

* LOGIC TO ANALOG PINS THROUGH KIT CELLS
xti5 ti5_l 0 0 vdd vdd trim_i5 sky130_fd_sc_hd__buf_1
xti4 ti4_l 0 0 vdd vdd trim_i4 sky130_fd_sc_hd__buf_1
xti3 ti3_l 0 0 vdd vdd trim_i3 sky130_fd_sc_hd__buf_1
xti2 ti2_l 0 0 vdd vdd trim_i2 sky130_fd_sc_hd__buf_1
xti1 ti1_l 0 0 vdd vdd trim_i1 sky130_fd_sc_hd__buf_1
xti0 ti0_l 0 0 vdd vdd trim_i0 sky130_fd_sc_hd__buf_1
xtq5 tq5_l 0 0 vdd vdd trim_q5 sky130_fd_sc_hd__buf_1
xtq4 tq4_l 0 0 vdd vdd trim_q4 sky130_fd_sc_hd__buf_1
xtq3 tq3_l 0 0 vdd vdd trim_q3 sky130_fd_sc_hd__buf_1
xtq2 tq2_l 0 0 vdd vdd trim_q2 sky130_fd_sc_hd__buf_1
xtq1 tq1_l 0 0 vdd vdd trim_q1 sky130_fd_sc_hd__buf_1
xtq0 tq0_l 0 0 vdd vdd trim_q0 sky130_fd_sc_hd__buf_1
xmt mute_l 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8
xck cclk_l 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_4

* MIXER AND IF LOADS
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk comp_i comp_q mixer_iq
rifli if_i_p if_i_n 2k
cifli if_i_p if_i_n 1p
riflq if_q_p if_q_n 2k
ciflq if_q_p if_q_n 1p
ccompi comp_i 0 5f
ccompq comp_q 0 5f


* KLU runs the extracted core faster than the default sparse solver.
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set balance = 0

* BALANCE OFFSET
* Icarus runs once in a process, so an operating point here would leave the SAR dead in the
* transient. A second ngspice solves it on a copy of this deck with balance set to 1, which
* keeps the seed and the device order and so the mismatch draw of this run. The copy drops
* the shell line, so it can never start a copy of its own. signoff names the deck run.sp in
* the run folder, and a missing balance.raw stops the run at load.
if $balance = 1
  op
  write balance.raw v(supply) v(vdd) v(iref) v(mute) v(done) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
+ v(trim_i0) v(trim_i1) v(trim_i2) v(trim_i3) v(trim_i4) v(trim_i5) v(trim_q0) v(trim_q1) v(trim_q2) v(trim_q3) v(trim_q4) v(trim_q5)
  quit
end
shell sh -c "sed -e '/^shell /d' -e 's/^set balance .*/set balance = 1/' run.sp > balance.sp && ngspice -b balance.sp > balance.log 2>&1"

* Code 32 on both paths with the mute on, the LO sources at 0 V and the supply and reference at their DC values
load balance.raw
let rail = v(supply)
let low = 0.1 * rail
let high = 0.9 * rail
if (rail < 1.5) | (v(vdd) < 0.99 * rail) | (v(iref) < 0.3)
  echo "Error: the supply or the reference is not up at the balance operating point"
  quit 1
end
if (v(trim_i5) < high) | (v(trim_q5) < high) | (v(mute) < high) | (v(done) > low)
  echo "Error: a trim5 bit or mute is not held high at the balance operating point"
  quit 1
end
if (v(trim_i4) > low) | (v(trim_i3) > low) | (v(trim_i2) > low) | (v(trim_i1) > low) | (v(trim_i0) > low)
  echo "Error: a lower trim bit of the I path is high at the balance operating point"
  quit 1
end
if (v(trim_q4) > low) | (v(trim_q3) > low) | (v(trim_q2) > low) | (v(trim_q1) > low) | (v(trim_q0) > low)
  echo "Error: a lower trim bit of the Q path is high at the balance operating point"
  quit 1
end
let balance_i = 1000 * (v(if_i_p) - v(if_i_n))
let balance_q = 1000 * (v(if_q_p) - v(if_q_n))
echo "offset_balance_i_mv = $&balance_i"
echo "offset_balance_q_mv = $&balance_q"
destroy all

* START-UP
* done rises about 490 ns after the release, and the records after it end 82 ns later.
* A 20 ps step, where the mixer's bench takes 10 ps, halves the run. On the two tt draws it
* moved the offsets by under 0.002 mV and the gains by 0.016 dB, with the same codes.
save rf_p rf_n if_i_p if_i_n if_q_p if_q_n clock reset done
tran 20p 1100n 0 20p
let rf = v(rf_p) - v(rf_n)
let ifi = v(if_i_p) - v(if_i_n)
let ifq = v(if_q_p) - v(if_q_n)
let clk = v(clock)
let rst = v(reset)
let ready = v(done)
wrdata startup_iq rf ifi ifq clk rst ready
.endc
.end
