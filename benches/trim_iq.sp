trim DAC group weights and balance offset of both paths of the quadrature mixer at DC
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

* LOS AT BALANCE
* Every LO pin reaches its quad through a MIM, so at DC the quad gates sit at vb_lo whatever
* the sources hold. The sources stay at 0 V to keep the port's 50 ohm in place.
vloip loisp 0 0
vloin loisn 0 0
vloqp loqsp 0 0
vloqn loqsn 0 0
rloip loisp lo_i_p 50
rloin loisn lo_i_n 50
rloqp loqsp lo_q_p 50
rloqn loqsn lo_q_n 50

* TRIM CODES THROUGH KIT CELLS
* Both paths take the same code. Each DAC's total current is constant, so one path's code
* never moves the other's IF.
vcode0 code0 0 {bit0 * vdd}
vcode1 code1 0 {bit1 * vdd}
vcode2 code2 0 {bit2 * vdd}
vcode3 code3 0 {bit3 * vdd}
vcode4 code4 0 {bit4 * vdd}
vcode5 code5 0 {bit5 * vdd}
xti0 code0 0 0 vdd vdd trim_i0 sky130_fd_sc_hd__buf_1
xti1 code1 0 0 vdd vdd trim_i1 sky130_fd_sc_hd__buf_1
xti2 code2 0 0 vdd vdd trim_i2 sky130_fd_sc_hd__buf_1
xti3 code3 0 0 vdd vdd trim_i3 sky130_fd_sc_hd__buf_1
xti4 code4 0 0 vdd vdd trim_i4 sky130_fd_sc_hd__buf_1
xti5 code5 0 0 vdd vdd trim_i5 sky130_fd_sc_hd__buf_1
xtq0 code0 0 0 vdd vdd trim_q0 sky130_fd_sc_hd__buf_1
xtq1 code1 0 0 vdd vdd trim_q1 sky130_fd_sc_hd__buf_1
xtq2 code2 0 0 vdd vdd trim_q2 sky130_fd_sc_hd__buf_1
xtq3 code3 0 0 vdd vdd trim_q3 sky130_fd_sc_hd__buf_1
xtq4 code4 0 0 vdd vdd trim_q4 sky130_fd_sc_hd__buf_1
xtq5 code5 0 0 vdd vdd trim_q5 sky130_fd_sc_hd__buf_1

* MUTE ON AS IN THE SEARCH, COMPARATOR IDLE
* Ideal ties, as in the fixture, in place of the kit's tie cell.
vtiehigh high vdd 0
vtielow low 0 0
xmt high 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8
xck low 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_1

* MIXER AND IF LOADS
xdut vdd 0 rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n iref mute
+ trim_i0 trim_i1 trim_i2 trim_i3 trim_i4 trim_i5 trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5 comp_clk comp_i comp_q mixer_iq
rifli if_i_p if_i_n 2k
cifli if_i_p if_i_n 1p
riflq if_q_p if_q_n 2k
ciflq if_q_p if_q_n 1p
ccompi comp_i 0 5f
ccompq comp_q 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CODES
* Code 32, then 32 with each bit toggled, then 32 again. reset keeps the run's draw, so the
* last point must repeat the first, which the post-processing checks.
let codes = vector(8)
let ifi = vector(8)
let ifq = vector(8)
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

  * A failed operating point leaves the constants plot current, where the IF is unknown.
  op
  let in_phase = v(if_i_p) - v(if_i_n)
  let quadrature = v(if_q_p) - v(if_q_n)
  let common = (v(if_i_p) + v(if_i_n) + v(if_q_p) + v(if_q_n)) / 4
  echo "code $&code: I $&in_phase V, Q $&quadrature V, common mode $&common V"
  let {$plotname}.ifi[index] = in_phase
  let {$plotname}.ifq[index] = quadrature
  setplot $plotname
  let index = index + 1
end

* RECORD
setscale codes
wrdata trim_iq ifi ifq
.endc
.end
