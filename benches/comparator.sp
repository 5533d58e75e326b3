Comparator input offset by successive approximation
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The offset is the differential input v(if_p) - v(if_n) at which comp flips.
* comp is 1 above it, so a positive offset_mv means if_p must sit that far above if_n.

.param vdd = 1.8
.param vcm = {vdd - 0.56}      $ IF common mode follows the supply, 1.06 V at 1.62 V
.param vdiff = 0

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* IF SOURCE
vif_p source_p 0 {vcm + vdiff/2}
vif_n source_n 0 {vcm - vdiff/2}
rif_p source_p if_p 300
rif_n source_n if_n 300
cif_p if_p 0 2p
cif_n if_n 0 2p

* CLOCK
* One evaluation from 5 ns to 30 ns, then the decision is read while the latch holds it.
vclock clock_in 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
xclock clock_in 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_2

xdut if_p if_n comp_clk comp vdd 0 comparator
cload comp 0 5f

.control
set num_threads=1

* SEARCH
* Every trial restarts from a DC point, so kickback from an earlier trial never reaches it.
* reset keeps the run's mismatch draw, and 14 halvings of +/-20 mV leave 2.4 uV.
set low = -0.02
set high = 0.02
set failed = 0
let step = 0
while step < 14
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alterparam vdiff = $trial
  reset
  tran 20p 55n
  let held = (time gt 30.5n) & (time lt 55n)
  let lowest = vecmin(v(comp) + 10 * (1 - held))
  let highest = vecmax(v(comp) - 10 * (1 - held))
  let rail = vecmax(v(vdd))
  if lowest > 0.9 * rail
    set high = $trial
  else
    if highest < 0.1 * rail
      set low = $trial
    else
      set failed = 1
      break
    end
  end
  destroy all
  let step = step + 1
end

* RESULT
if $failed = 1
  echo "Error: comp was not a held logic level during precharge"
else
  let edge = 0.04 / 2^14
  let found = ($low + $high) / 2
  if (found > 0.02 - 2 * edge) | (found < -0.02 + 2 * edge)
    echo "Error: the offset lies outside the +/-20 mV search range"
  else
    let offset = 1000 * found
    echo "offset_mv = $&offset"
  end
end
.endc
.end
