"""Mismatch of the mixer from repeated transistor instances in one ngspice run."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kettlemixer import records, runs, trim

INSTANCES = 16
CODES = (32, 33, 34, 36, 40, 48, 0, 32)
UNSOLVED = 99.0            # V, left in a record where an operating point failed

# COMPARATOR SEARCH
SPAN = 0.02                # V either side of zero at the pins
TRIALS = 12
PROBE = 10e-6              # A, differential injection for the IF resistance
EDGE = 2 * SPAN / 2 ** TRIALS


class MismatchError(ValueError):
    pass


@dataclass
class Instance:
    offset: float          # V at code 32
    weights: list          # V each group removes, bit 0 first
    comparator: float      # V at the pins where comp flips
    common: float          # V, IF common mode at code 32


# DECK

def instance_lines(k):
    return f"""
* INSTANCE {k}
rsupply_{k} supply vdd_{k} 0.5
iref_{k} refsupply iref_{k} 100u
rrfp_{k} rf_p_{k} 0 50
rrfn_{k} rf_n_{k} 0 50
rlop_{k} losp lo_p_{k} 50
rlon_{k} losn lo_n_{k} 50
xck_{k} clock_in 0 0 vdd_{k} vdd_{k} comp_clk_{k} sky130_fd_sc_hd__buf_2
xdut_{k} vdd_{k} 0 rf_p_{k} rf_n_{k} lo_p_{k} lo_n_{k} if_p_{k} if_n_{k} iref_{k} mute
+ trim0 trim1 trim2 trim3 trim4 trim5 comp_clk_{k} comp_{k} mixer
rifl_{k} if_p_{k} if_n_{k} 2k
cifl_{k} if_p_{k} if_n_{k} 1p
iinject_{k} if_n_{k} if_p_{k} 0
cload_{k} comp_{k} 0 5f
"""


def each(template):
    """The template once for every instance, with {k} replaced by its index."""
    return "\n".join(template.replace("{k}", str(k)) for k in range(INSTANCES))


DECISION = """  let lowest = vecmin(v(comp_{k}) + 10 * (1 - held))
  let highest = vecmax(v(comp_{k}) - 10 * (1 - held))
  if lowest > 0.9 * rail
    let const.high[{k}] = const.middle[{k}]
  else
    if highest < 0.1 * rail
      let const.low[{k}] = const.middle[{k}]
    else
      let const.undecided[{k}] = 1
    end
  end"""

INJECTION = """  let value = const.current[{k}]
  alter iinject_{k} dc = $&value"""


def deck(header, netlist, root, pdk):
    """Deck of INSTANCES mixers at DC balance, with the trim codes and the comparator search."""
    return f"""balance offset, trim DAC group weights and comparator offset of {INSTANCES} mismatched mixers
.include {header}
.include {netlist}
.include {root}/spice/mixer.spice
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {{vdd}}
vreference refsupply 0 {{vdd}}

* LO AT BALANCE
vlop losp 0 0
vlon losn 0 0

* SHARED CONTROLS THROUGH KIT CELLS
* The trim code and the mute load only gates at DC, so one cell drives every instance.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {{vdd}}
rcells supply vcells 0.5
xt0 code0 0 0 vcells vcells trim0 sky130_fd_sc_hd__buf_1
xt1 code1 0 0 vcells vcells trim1 sky130_fd_sc_hd__buf_1
xt2 code2 0 0 vcells vcells trim2 sky130_fd_sc_hd__buf_1
xt3 code3 0 0 vcells vcells trim3 sky130_fd_sc_hd__buf_1
xt4 code4 0 0 vcells vcells trim4 sky130_fd_sc_hd__buf_1
xt5 code5 0 0 vcells vcells trim5 sky130_fd_sc_hd__buf_1
xtie 0 0 vcells vcells high low sky130_fd_sc_hd__conb_1
xmt high 0 0 vcells vcells mute sky130_fd_sc_hd__buf_8

* COMPARATOR CLOCK
* Low at every operating point. A transient evaluates from 5 ns to 30 ns and then holds.
vclock clock_in 0 pulse(0 {{vdd}} 5n 100p 100p 24.9n 50n)
{"".join(instance_lines(k) for k in range(INSTANCES))}

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save supply {" ".join(f"if_p_{k} if_n_{k} comp_{k}" for k in range(INSTANCES))}

* CODES
* Code 32, each bit toggled, 0 and 32 again. The sources are altered and the circuit is never
* reparsed, so it keeps its one mismatch draw, and the repeat at code 32 must agree.
setplot const
let codes = vector({len(CODES)})
{chr(10).join(f"let codes[{index}] = {code}" for index, code in enumerate(CODES))}
{each(f"let ifd_{{k}} = vector({len(CODES)}) * 0 + {UNSOLVED}")}
let rail = 0
op
let const.rail = v(supply)
destroy all
let index = 0
while index < {len(CODES)}
  let code = codes[index]
  let bit = 0
  while bit < 6
    let volts = rail * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    set name = vcode$&bit
    alter $name dc = $&volts
    let bit = bit + 1
  end
  op
{each("  let const.ifd_{k}[const.index] = v(if_p_{k}) - v(if_n_{k})")}
  destroy all
  let index = index + 1
end
setscale codes
wrdata instances_trim {" ".join(f"ifd_{k}" for k in range(INSTANCES))}

* COMPARATOR OFFSETS
* Code 32 again. Two operating points give each IF's differential and its resistance against
* the injected current, so every trial can set the voltage at the pins.
let start = vector({INSTANCES}) * 0 + {UNSOLVED}
let slope = vector({INSTANCES}) * 0 - 1
let common = vector({INSTANCES}) * 0 + {UNSOLVED}
op
{each("let const.start[{k}] = v(if_p_{k}) - v(if_n_{k})")}
{each("let const.common[{k}] = (v(if_p_{k}) + v(if_n_{k})) / 2")}
destroy all
{each(f"alter iinject_{{k}} dc = {PROBE:g}")}
op
{each(f"let const.slope[{{k}}] = (v(if_p_{{k}}) - v(if_n_{{k}}) - const.start[{{k}}]) / {PROBE:g}")}
destroy all

* SEARCH
* Every instance halves its own interval on each trial, and each trial starts from a DC point.
let low = vector({INSTANCES}) * 0 - {SPAN:g}
let high = vector({INSTANCES}) * 0 + {SPAN:g}
let undecided = vector({INSTANCES}) * 0
let trial = 0
while trial < {TRIALS}
  let middle = (low + high) / 2
  let current = (middle - start) / slope
{each(INJECTION)}
  tran 100p 40n
  let held = (time gt 30.5n) & (time lt 40n)
  let rail = vecmax(v(supply))
{each(DECISION)}
  destroy all
  let trial = trial + 1
end

* FLIP POINTS AT THE PINS
let found = (low + high) / 2
let current = (found - start) / slope
let pins = vector({INSTANCES}) * 0 + {UNSOLVED}
{each(INJECTION)}
op
{each("let const.pins[{k}] = v(if_p_{k}) - v(if_n_{k})")}
destroy all
let instance = vector({INSTANCES})
setscale instance
wrdata instances_comparator start slope common found pins undecided
.endc
.end
"""


# RECORDS

def solved(path, name, values):
    values = np.asarray(values)
    if np.any(np.abs(values) >= UNSOLVED / 2):
        raise MismatchError(f"{path}: {name} holds an unsolved point (operating point failed)")
    return values


def read(folder):
    """Balance offset, group weights and comparator offset of every instance from the deck's records."""
    folder = Path(folder)
    levels = records.read_wrdata(folder / "instances_trim")
    if levels.scale != "codes":
        raise MismatchError(f"{levels.path}: the scale is {levels.scale!r}, not codes")
    if list(levels["codes"]) != list(CODES):
        raise MismatchError(f"{levels.path}: codes {list(levels['codes'])}, expected {list(CODES)}")

    search = records.read_wrdata(folder / "instances_comparator")
    if search.scale != "instance":
        raise MismatchError(f"{search.path}: the scale is {search.scale!r}, not instance")
    if list(search["instance"]) != list(range(INSTANCES)):
        raise MismatchError(f"{search.path}: {len(search['instance'])} instances, expected {INSTANCES}")
    start, slope, common, found, pins, undecided = records.require(
        search, "start", "slope", "common", "found", "pins", "undecided")
    for name, values in (("start", start), ("common", common), ("pins", pins)):
        solved(search.path, name, values)

    instances = []
    for k in range(INSTANCES):
        (column,) = records.require(levels, f"ifd_{k}")
        result = trim.analyse(trim.levels_by_code(levels["codes"], solved(levels.path, f"ifd_{k}", column)))
        if abs(start[k] - result.offset) > trim.DRAW_TOLERANCE:
            raise MismatchError(f"instance {k}: code 32 gave {result.offset:.6g} V in the trim codes and "
                                f"{start[k]:.6g} V before the search, so the draw changed")
        if slope[k] <= 0:
            raise MismatchError(f"instance {k}: the IF differential resistance is {slope[k]:.4g} ohm")
        if undecided[k] != 0:
            raise MismatchError(f"instance {k}: comp was not a held logic level in a trial")
        if abs(found[k]) > SPAN - 2 * EDGE:
            raise MismatchError(f"instance {k}: the comparator offset lies outside the +/-{SPAN * 1e3:g} mV search")
        if abs(pins[k] - found[k]) > EDGE:
            raise MismatchError(f"instance {k}: the pins sit {abs(pins[k] - found[k]) * 1e6:.1f} uV from the flip point")
        instances.append(Instance(result.offset, result.weights, float(pins[k]), float(common[k])))
    return instances


def measure(folder, header, netlist, root, pdk):
    runs.run(folder, "instances", deck(header, netlist, root, pdk))
    return read(folder)
