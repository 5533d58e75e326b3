balance offset, trim DAC group weights and IF resistance of one mismatched mixer
.include $ROOT/spice/mixer.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT QUIET AND LO AT BALANCE, 50 OHM A SIDE
xport rf_p rf_n 0 rf_source amplitude=0
vlop losp 0 0
vlon losn 0 0
rlop losp lo_p 50
rlon losn lo_n 50

* TRIM CODE, MUTE ON AND COMPARATOR IDLE THROUGH KIT CELLS
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
xt0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xt1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xt2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xt3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xt4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xt5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
xmt high 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8
xck low 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_1

* MIXER, IF LOAD AND PROBE
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
rifl if_p if_n 2k
cifl if_p if_n 1p
iprobe if_n if_p 0
ccomp comp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set unsolved = 99
save xsupply.supply if_p if_n

* CODES
* Code 32, each bit toggled, 0 and 32 again. The sources are altered and the circuit is never
* reparsed, so it keeps its one mismatch draw, and the repeat at code 32 must agree. A point
* that does not solve keeps the unsolved value, which the reader refuses.
setplot const
let codes = vector(8)
let codes[0] = 32
let codes[1] = 33
let codes[2] = 34
let codes[3] = 36
let codes[4] = 40
let codes[5] = 48
let codes[6] = 0
let codes[7] = 32
let ifd = vector(8) * 0 + $unsolved
let rail = 0
op
let const.rail = v(xsupply.supply)
destroy all
let index = 0
while index < 8
  let code = codes[index]
  let bit = 0
  while bit < 6
    let volts = rail * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    set name = vcode$&bit
    alter $name dc = $&volts
    let bit = bit + 1
  end
  op
  let const.ifd[const.index] = v(if_p) - v(if_n)
  destroy all
  let index = index + 1
end
setscale codes
wrdata instance_trim ifd

* IF AT CODE 32
* The last code is 32 again. A 10 uA probe current gives the IF's differential resistance,
* which sets the source resistance of the comparator deck. ngspice takes a vector of one as
* a scalar, so each figure is written twice.
let start = vector(2) * 0 + $unsolved
let slope = vector(2) * 0 - 1
let common = vector(2) * 0 + $unsolved
op
let const.start[0] = v(if_p) - v(if_n)
let const.common[0] = (v(if_p) + v(if_n)) / 2
destroy all
alter iprobe dc = 10u
op
let const.slope[0] = (v(if_p) - v(if_n) - const.start[0]) / 10e-6
destroy all
let start[1] = start[0]
let slope[1] = slope[0]
let common[1] = common[0]
let instance = vector(2)
setscale instance
wrdata instance_if start slope common
.endc
.end
