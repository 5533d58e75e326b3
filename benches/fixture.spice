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
