trim DAC group weights and balance offset of the mixer at DC
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param bit3 = 0
.param bit4 = 0
.param bit5 = 1

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT QUIET, 50 OHM A SIDE
xport rf_p rf_n 0 rf_source amplitude=0

* LO AT BALANCE
* Both LO pins reach the quad through MIMs, so at DC the quad gates sit at vb_lo whatever
* the sources hold. The sources stay at 0 V to keep the port's 50 ohm in place.
vlop losp 0 0
vlon losn 0 0
rlop losp lo_p 50
rlon losn lo_n 50

* TRIM CODE THROUGH KIT CELLS
vcode0 code0 0 {bit0 * vdd}
vcode1 code1 0 {bit1 * vdd}
vcode2 code2 0 {bit2 * vdd}
vcode3 code3 0 {bit3 * vdd}
vcode4 code4 0 {bit4 * vdd}
vcode5 code5 0 {bit5 * vdd}
xt0 code0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xt1 code1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xt2 code2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xt3 code3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xt4 code4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xt5 code5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1

* MUTE ON AS IN THE SEARCH, COMPARATOR IDLE
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
xmt high 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8
xck low 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_1

* MIXER AND IF LOAD
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
rifl if_p if_n 2k
cifl if_p if_n 1p
ccomp comp 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODES
* Code 32, then 32 with each bit toggled, then 32 again. reset keeps the run's draw, so the
* last point must repeat the first, which the post-processing checks.
let codes = vector(8)
let ifd = vector(8)
let codes[0] = 32
let codes[1] = 33
let codes[2] = 34
let codes[3] = 36
let codes[4] = 40
let codes[5] = 48
let codes[6] = 0
let codes[7] = 32
set plotname = $curplot
let index = 0
while index < 8
  let code = {$plotname}.codes[index]
  let bit = 0
  while bit < 6
    let level = floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1))
    set name = bit$&bit
    alterparam $name = $&level
    let bit = bit + 1
  end
  reset

  * A failed operating point leaves the constants plot current, where v(if_p) is unknown.
  op
  let differential = v(if_p) - v(if_n)
  let common = (v(if_p) + v(if_n)) / 2
  echo "code $&code: differential $&differential V, common mode $&common V"
  let {$plotname}.ifd[index] = differential
  setplot $plotname
  let index = index + 1
end

* RECORD
setscale codes
wrdata trim ifd
.endc
.end
