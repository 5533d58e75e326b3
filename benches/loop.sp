mute leak, LO ripple and IF impedance of the mixer in the start-up stimulus
.include $ROOT/spice/mixer.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, -40 DBM THROUGHOUT
xport rf_p rf_n 0 rf_source

* LO, 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vlop losp 0 dc 0 sin(0 0.3 855e6)
vlon losn 0 dc 0 sin(0 -0.3 855e6)
rlop losp lo_p 50
rlon losn lo_n 50

* CODE 32, COMPARATOR IDLE
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
xt5 high 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xt4 low 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xt3 low 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xt2 low 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xt1 low 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xt0 low 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xck low 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_1

* MUTE
* On for the first record, released at 70 ns for the second.
vmute mute_in 0 dc {vdd} pwl(0 {vdd} 70n {vdd} 70.15n 0)
xmt mute_in 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8

* MIXER AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
rifl if_p if_n 2k
cifl if_p if_n 1p
ccomp comp 0 5f

* IF INJECTION
* A differential 67.5 MHz current reads the IF impedance. It is coherent with the 44.444 ns
* records, and neither its harmonics nor its products with the LO fall on 45 or 855 MHz.
iinjp 0 if_p dc 0 sin(0 10u 67.5e6)
iinjn if_n 0 dc 0 sin(0 10u 67.5e6)

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rf_p rf_n if_p if_n mute xdut.xcomp.in_p xdut.xcomp.in_n
tran 10p 125n 0 10p
let rf = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
let cmp = v(xdut.xcomp.in_p) - v(xdut.xcomp.in_n)
let common = (v(if_p) + v(if_n)) / 2
let muted = v(mute)
wrdata loop rf ifd common cmp muted
.endc
.end
