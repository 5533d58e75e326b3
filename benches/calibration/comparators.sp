input offset of sixteen mismatched comparators at the IF common mode
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param common = 1.2
.param side = 400

* SUPPLY AND IF COMMON MODE
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vcommon common 0 {common}

* COMPARATOR CLOCK
* One evaluation from 5 ns to 30 ns, then the decision is read while the latch holds it.
vclock clock_in 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)

* ONE COMPARATOR FROM THE IF COMMON MODE
* Each side is driven through half the IF's differential resistance, with the IF load across.
.subckt probe common clock_in vdd
vdrive_p drive_p common 0
vdrive_n drive_n common 0
rdrive_p drive_p if_p {side}
rdrive_n drive_n if_n {side}
cifl if_p if_n 1p
xck clock_in 0 0 vdd vdd comp_clk sky130_fd_sc_hd__buf_2
xcomp if_p if_n comp_clk comp vdd 0 comparator
cload comp 0 5f
.ends probe

* SIXTEEN INSTANCES
* Each instance is written out, so each holds a mismatch draw of its own.
x0 common clock_in vdd probe
x1 common clock_in vdd probe
x2 common clock_in vdd probe
x3 common clock_in vdd probe
x4 common clock_in vdd probe
x5 common clock_in vdd probe
x6 common clock_in vdd probe
x7 common clock_in vdd probe
x8 common clock_in vdd probe
x9 common clock_in vdd probe
x10 common clock_in vdd probe
x11 common clock_in vdd probe
x12 common clock_in vdd probe
x13 common clock_in vdd probe
x14 common clock_in vdd probe
x15 common clock_in vdd probe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set instances = 16
set trials = 14
set span = 0.08
set unsolved = 99
save supply
save x0.if_p x0.if_n x0.comp
save x1.if_p x1.if_n x1.comp
save x2.if_p x2.if_n x2.comp
save x3.if_p x3.if_n x3.comp
save x4.if_p x4.if_n x4.comp
save x5.if_p x5.if_n x5.comp
save x6.if_p x6.if_n x6.comp
save x7.if_p x7.if_n x7.comp
save x8.if_p x8.if_n x8.comp
save x9.if_p x9.if_n x9.comp
save x10.if_p x10.if_n x10.comp
save x11.if_p x11.if_n x11.comp
save x12.if_p x12.if_n x12.comp
save x13.if_p x13.if_n x13.comp
save x14.if_p x14.if_n x14.comp
save x15.if_p x15.if_n x15.comp

* SEARCH
* Every comparator halves its own interval on each trial, and each trial starts from a DC
* point. Each side is driven from the common mode by half the trial, so the altered values
* stay small and keep their digits when ngspice writes them into the alter line.
setplot const
let middle = vector($instances) * 0
let low = vector($instances) * 0 - $span
let high = vector($instances) * 0 + $span
let undecided = vector($instances) * 0
let trial = 0
while trial < $trials
  let middle = (low + high) / 2
  let k = 0
  while k < $instances
    set index = "$&k"
    let value = middle[k] / 2
    alter v.x{$index}.vdrive_p dc = $&value
    let value = -middle[k] / 2
    alter v.x{$index}.vdrive_n dc = $&value
    let k = k + 1
  end
  tran 100p 40n
  let held = (time gt 30.5n) & (time lt 40n)
  let rail = vecmax(v(supply))
  let const.k = 0
  while const.k < $instances
    set index = "$&const.k"
    let lowest = vecmin(v(x{$index}.comp) + 10 * (1 - held))
    let highest = vecmax(v(x{$index}.comp) - 10 * (1 - held))
    if lowest > 0.9 * rail
      let const.high[const.k] = const.middle[const.k]
    else
      if highest < 0.1 * rail
        let const.low[const.k] = const.middle[const.k]
      else
        let const.undecided[const.k] = 1
      end
    end
    let const.k = const.k + 1
  end
  destroy all
  let trial = trial + 1
end

* FLIP POINTS AT THE PINS
let middle = (low + high) / 2
let found = middle
let pins = vector($instances) * 0 + $unsolved
let k = 0
while k < $instances
  set index = "$&k"
  let value = middle[k] / 2
  alter v.x{$index}.vdrive_p dc = $&value
  let value = -middle[k] / 2
  alter v.x{$index}.vdrive_n dc = $&value
  let k = k + 1
end
op
let const.k = 0
while const.k < $instances
  set index = "$&const.k"
  let const.pins[const.k] = v(x{$index}.if_p) - v(x{$index}.if_n)
  let const.k = const.k + 1
end
destroy all
let instance = vector($instances)
setscale instance
wrdata comparators found pins undecided
.endc
.end
