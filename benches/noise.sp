noise figure estimate of the mixer from .noise with the quad at balance
.include $ROOT/spice/mixer.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT, ONE FLOATING SOURCE, 50 OHM A SIDE
* A single source lets .noise refer every contributor to the 100 ohm port. The
* 10 Mohm returns only fix the DC of the port nodes.
vrf rfsp rfsn dc 0 ac 1 sin(0 8.94m 900e6)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50
rdcp rfsp 0 10meg noisy=0
rdcn rfsn 0 10meg noisy=0

* MIXER
* The LO sources are 0 V at the operating point, so the quad sits at balance in .noise.
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
xfix vdd 0 lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk bench_fixture
ccomp comp 0 5f

* KLU breaks .noise, so this deck keeps the default sparse solver.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii

* DRAINS AT THE RF
* The drain nets keep their names in the extracted core. Every device's density is written,
* so that the quad can be sorted out by model and terminal nets.
noise v(xdut.xcore.drain_p, xdut.xcore.drain_n) vrf lin 1 900e6 900e6 1
setplot noise1
write noise_drain.raw
destroy all

* IF PINS
noise v(if_p, if_n) vrf lin 1 45e6 45e6 1
setplot noise1
write noise_if.raw
destroy all

* CONVERSION GAIN AT -40 DBM
* 100 ns lets the gain settle with the LO on to 0.001 dB, then 22.222 ns are recorded.
save rf_p rf_n if_p if_n
tran 20p 122.3n 0 20p
let rf = v(rf_p) - v(rf_n)
let ifd = v(if_p) - v(if_n)
wrdata noise_gain rf ifd
.endc
.end
