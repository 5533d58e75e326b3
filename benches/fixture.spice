.subckt bench_fixture vdd vss lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk lo_amplitude=0.3
* LO, 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vlop losp vss dc 0 sin(0 {lo_amplitude} 855e6)
vlon losn vss dc 0 sin(0 {-lo_amplitude} 855e6)
rlop losp lo_p 50
rlon losn lo_n 50

* STATIC CONTROLS THROUGH KIT CELLS
* Code 32, mute off and the comparator clock held low.
xtie vss vss vdd vdd high low sky130_fd_sc_hd__conb_1
xt5 high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_1
xt4 low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xt3 low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xt2 low vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xt1 low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xt0 low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
xmt low vss vss vdd vdd mute sky130_fd_sc_hd__buf_4
xck low vss vss vdd vdd comp_clk sky130_fd_sc_hd__buf_1

* IF LOAD
* The 2 kohm belongs to the next stage, so its noise is left out of the estimate.
rifl if_p if_n 2k noisy=0
cifl if_p if_n 1p
.ends bench_fixture

.subckt bench_supply vdd iref vss
* SUPPLY AND REFERENCE
* The reference current has a bench supply of its own, so its power is never counted.
* Benches read the supply current as i(v.xsupply.vsupply) and the source node as xsupply.supply.
vsupply supply vss {vdd}
rsupply supply vdd 0.5
cdecap vdd vss 100p
vreference refsupply vss {vdd}
iref refsupply iref 100u
.ends bench_supply

.subckt rf_source rf_p rf_n vss amplitude=4.4721m
* RF PORT, 50 OHM A SIDE
* amplitude is the open-circuit peak of a side at 900 MHz: 4.4721 mV is -40 dBm available
* to the 100 ohm port, and 0 leaves the port quiet behind its 50 ohm.
vrfp rfsp vss dc 0 sin(0 {amplitude} 900e6)
vrfn rfsn vss dc 0 sin(0 {-amplitude} 900e6)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50
.ends rf_source

.subckt bench_fixture_iq vdd vss lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk
+ lo_amplitude=0.3 q_late_deg=0 q_scale=1
* QUADRATURE LO, EACH 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
* Q lags I by 90 degrees plus q_late_deg, and its amplitude is q_scale times I's.
vloip loisp vss dc 0 sin(0 {lo_amplitude} 855e6)
vloin loisn vss dc 0 sin(0 {-lo_amplitude} 855e6)
vloqp loqsp vss dc 0 sin(0 {lo_amplitude * q_scale} 855e6 0 0 {-90 - q_late_deg})
vloqn loqsn vss dc 0 sin(0 {-lo_amplitude * q_scale} 855e6 0 0 {-90 - q_late_deg})
rloip loisp lo_i_p 50
rloin loisn lo_i_n 50
rloqp loqsp lo_q_p 50
rloqn loqsn lo_q_n 50

* STATIC CONTROLS THROUGH KIT CELLS
* Code 32 on both paths, mute off and the comparator clock held low. The buffers' inputs
* are tied by ideal sources, because the kit gives the tie cell's tiny poly resistors a
* mismatch sigma of about 80%, so some draws make one negative and its node ring.
vtiehigh high vdd 0
vtielow low vss 0
xti5 high vss vss vdd vdd trim_i5 sky130_fd_sc_hd__buf_1
xti4 low vss vss vdd vdd trim_i4 sky130_fd_sc_hd__buf_1
xti3 low vss vss vdd vdd trim_i3 sky130_fd_sc_hd__buf_1
xti2 low vss vss vdd vdd trim_i2 sky130_fd_sc_hd__buf_1
xti1 low vss vss vdd vdd trim_i1 sky130_fd_sc_hd__buf_1
xti0 low vss vss vdd vdd trim_i0 sky130_fd_sc_hd__buf_1
xtq5 high vss vss vdd vdd trim_q5 sky130_fd_sc_hd__buf_1
xtq4 low vss vss vdd vdd trim_q4 sky130_fd_sc_hd__buf_1
xtq3 low vss vss vdd vdd trim_q3 sky130_fd_sc_hd__buf_1
xtq2 low vss vss vdd vdd trim_q2 sky130_fd_sc_hd__buf_1
xtq1 low vss vss vdd vdd trim_q1 sky130_fd_sc_hd__buf_1
xtq0 low vss vss vdd vdd trim_q0 sky130_fd_sc_hd__buf_1
xmt low vss vss vdd vdd mute sky130_fd_sc_hd__buf_4
xck low vss vss vdd vdd comp_clk sky130_fd_sc_hd__buf_2

* IF LOADS
rifli if_i_p if_i_n 2k noisy=0
cifli if_i_p if_i_n 1p
riflq if_q_p if_q_n 2k noisy=0
ciflq if_q_p if_q_n 1p
.ends bench_fixture_iq
