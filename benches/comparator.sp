comparator input offset at the IF common mode of the mixer, by successive approximation
.include $ROOT/benches/schematics.spice
.include $ROOT/benches/fixture.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The offset is v(if_p) - v(if_n) at the comparator's pins at which comp flips.
* comp is 1 above it, so a positive offset_mv means if_p must sit that far above if_n.

.param inject = 0

* SUPPLY AND REFERENCE
xsupply vdd iref 0 bench_supply

* RF PORT QUIET, 50 OHM A SIDE
xport rf_p rf_n 0 rf_source amplitude=0

* LO AT BALANCE
vlop losp 0 0
vlon losn 0 0
rlop losp lo_p 50
rlon losn lo_n 50

* CODE 32, MUTE ON
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
xt5 high 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1
xt4 low 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xt3 low 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xt2 low 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xt1 low 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xt0 low 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xmt high 0 0 vdd vdd mute sky130_fd_sc_hd__buf_8

* CLOCK
* One evaluation from 5 ns to 30 ns, then the decision is read while the latch holds it.
vclock clock_in 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
xclock clock_in 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_2

* MIXER, IF LOAD AND DIFFERENTIAL INJECTION
* The injected current moves the IF differential without touching the core's branch currents.
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp mixer
rifl if_p if_n 2k
cifl if_p if_n 1p
iinject_p 0 if_p {inject}
iinject_n if_n 0 {inject}
cload comp 0 5f


* KLU runs the extracted core faster than the default sparse solver.
.option klu
.control
set num_threads=1
save if_p if_n comp vdd

* IF DIFFERENTIAL AGAINST INJECTION
* Two operating points give the differential at the pins with no injection and the IF's
* differential resistance, so the search can be set on the voltage at the pins.
op
let differential = v(if_p) - v(if_n)
let common = (v(if_p) + v(if_n)) / 2
echo "IF at code 32: differential $&differential V, common mode $&common V"
set start = "$&differential"
alterparam inject = 10u
reset
op
let slope = (v(if_p) - v(if_n) - $start) / 10u
echo "IF differential resistance $&slope ohm"
set slope = "$&slope"

* SEARCH
* Every trial restarts from a DC point, so kickback from an earlier trial never reaches it.
* reset keeps the run's mismatch draw. Seven halvings of +/-20 mV at the pins leave a 0.31 mV
* bin, whose rounding (0.09 mV rms) adds under 0.5% to a 1 mV sigma in quadrature.
set halvings = 7
set low = -0.02
set high = 0.02
setplot const
let step = 0
while step < $halvings
  let middle = ($low + $high) / 2
  let current = (middle - $start) / $slope
  set trial = "$&middle"
  alterparam inject = $&current
  reset
  tran 100p 40n
  let held = (time gt 30.5n) & (time lt 40n)
  let lowest = vecmin(v(comp) + 10 * (1 - held))
  let highest = vecmax(v(comp) - 10 * (1 - held))
  let rail = vecmax(v(vdd))
  if lowest > 0.9 * rail
    set high = $trial
  else
    if highest < 0.1 * rail
      set low = $trial
    else
      * A latch still undecided after the 25 ns evaluation was driven on its flip point, to
      * far better than a bin, so the trial is the result.
      echo "note: the latch was left undecided at $trial V, which is taken as the flip point"
      set low = $trial
      set high = $trial
      destroy all
      break
    end
  end
  destroy all
  let step = step + 1
end

* RESULT
* One more operating point checks that the injection puts the flip point at the pins.
let edge = 0.04 / 2^$halvings
let found = ($low + $high) / 2
if (found > 0.02 - 2 * edge) | (found < -0.02 + 2 * edge)
  echo "Error: the offset lies outside the +/-20 mV search range"
else
  set found = "$&found"
  let current = (found - $start) / $slope
  alterparam inject = $&current
  reset
  op
  let pins = v(if_p) - v(if_n)
  let miss = abs(pins - $found)
  if miss > edge
    echo "Error: the pins sit $&miss V away from the flip point"
  else
    let offset = 1000 * pins
    echo "offset_mv = $&offset"
  end
end
.endc
.end
