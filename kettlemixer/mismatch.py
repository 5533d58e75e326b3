"""Mismatch of the mixer from sixteen transistor draws at the sample's corner."""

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


# DECKS
# ngspice's parse of one deck grows with the square of its size: one extracted mixer reads in
# 4 s, four in 46 s, and sixteen took most of half an hour. Each mixer instance is therefore
# its own run on the sample's header, with the mismatch seed moved on by 1000 for each
# instance after the first, so the sixteen are sixteen draws. The sixteen comparators are
# small and share one deck on the sample's own seed.

SEED_STEP = 1000


def seeded(header, instance):
    """The sample's header with its mismatch seed moved on for one instance."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [".option"] and "seed=" in line]
    if len(found) != 1:
        raise MismatchError(f"the header holds {len(found)} '.option seed=' lines, one expected")
    words = lines[found[0]].split()
    seeds = [word for word in words if word.startswith("seed=")]
    if len(seeds) != 1:
        raise MismatchError(f"cannot read the seed in {lines[found[0]]!r}")
    seed = int(seeds[0].split("=", 1)[1])
    lines[found[0]] = " ".join(f"seed={seed + SEED_STEP * instance}" if word == seeds[0] else word for word in words)
    return "\n".join(lines) + "\n"


def instance_deck(header, netlist, root, pdk):
    """One mixer at DC balance, at the trim codes, then with a probe current for its IF resistance."""
    return f"""balance offset, trim DAC group weights and IF resistance of one mismatched mixer
.include {header}
.include {netlist}
.include {root}/spice/mixer.spice
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
vreference refsupply 0 {{vdd}}
iref refsupply iref 100u

* RF PORT QUIET AND LO AT BALANCE, 50 OHM A SIDE
rrfp rf_p 0 50
rrfn rf_n 0 50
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
vcode5 code5 0 {{vdd}}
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
save supply if_p if_n

* CODES
* Code 32, each bit toggled, 0 and 32 again. The sources are altered and the circuit is never
* reparsed, so it keeps its one mismatch draw, and the repeat at code 32 must agree.
setplot const
let codes = vector({len(CODES)})
{chr(10).join(f"let codes[{index}] = {code}" for index, code in enumerate(CODES))}
let ifd = vector({len(CODES)}) * 0 + {UNSOLVED}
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
  let const.ifd[const.index] = v(if_p) - v(if_n)
  destroy all
  let index = index + 1
end
setscale codes
wrdata instance_trim ifd

* IF AT CODE 32
* The last code is 32 again. A probe current gives the IF's differential resistance, which
* sets the source resistance of the comparator deck. ngspice takes a vector of one as a
* scalar, so each figure is written twice.
let start = vector(2) * 0 + {UNSOLVED}
let slope = vector(2) * 0 - 1
let common = vector(2) * 0 + {UNSOLVED}
op
let const.start[0] = v(if_p) - v(if_n)
let const.common[0] = (v(if_p) + v(if_n)) / 2
destroy all
alter iprobe dc = {PROBE:g}
op
let const.slope[0] = (v(if_p) - v(if_n) - const.start[0]) / {PROBE:g}
destroy all
let start[1] = start[0]
let slope[1] = slope[0]
let common[1] = common[0]
let instance = vector(2)
setscale instance
wrdata instance_if start slope common
.endc
.end
"""


def comparator_lines(k):
    return f"""
* COMPARATOR {k}
vdrive_p_{k} drive_p_{k} common 0
vdrive_n_{k} drive_n_{k} common 0
rdrive_p_{k} drive_p_{k} if_p_{k} {{side}}
rdrive_n_{k} drive_n_{k} if_n_{k} {{side}}
cifl_{k} if_p_{k} if_n_{k} 1p
xck_{k} clock_in 0 0 vdd vdd comp_clk_{k} sky130_fd_sc_hd__buf_2
xcomp_{k} if_p_{k} if_n_{k} comp_clk_{k} comp_{k} vdd 0 comparator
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

# Each side is driven from the common mode by half the trial, so the altered values stay small
# and keep their digits when ngspice writes them into the alter line.
DRIVE = """  let value = const.middle[{k}] / 2
  alter vdrive_p_{k} dc = $&value
  let value = -const.middle[{k}] / 2
  alter vdrive_n_{k} dc = $&value"""


def comparator_deck(header, netlist, pdk, common, resistance):
    """INSTANCES comparators at the IF common mode, each fed through half the IF's resistance a side."""
    return f"""input offset of {INSTANCES} mismatched comparators at the IF common mode
.include {header}
.include {netlist}
.include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param common = {common:.6g}
.param side = {resistance / 2:.6g}

* SUPPLY AND IF COMMON MODE
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
vcommon common 0 {{common}}

* COMPARATOR CLOCK
* One evaluation from 5 ns to 30 ns, then the decision is read while the latch holds it.
vclock clock_in 0 pulse(0 {{vdd}} 5n 100p 100p 24.9n 50n)
{"".join(comparator_lines(k) for k in range(INSTANCES))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save supply {" ".join(f"if_p_{k} if_n_{k} comp_{k}" for k in range(INSTANCES))}

* SEARCH
* Every comparator halves its own interval on each trial, and each trial starts from a DC point.
setplot const
let middle = vector({INSTANCES}) * 0
let low = vector({INSTANCES}) * 0 - {SPAN:g}
let high = vector({INSTANCES}) * 0 + {SPAN:g}
let undecided = vector({INSTANCES}) * 0
let trial = 0
while trial < {TRIALS}
  let middle = (low + high) / 2
{each(DRIVE)}
  tran 100p 40n
  let held = (time gt 30.5n) & (time lt 40n)
  let rail = vecmax(v(supply))
{each(DECISION)}
  destroy all
  let trial = trial + 1
end

* FLIP POINTS AT THE PINS
let middle = (low + high) / 2
let found = middle
let pins = vector({INSTANCES}) * 0 + {UNSOLVED}
{each(DRIVE)}
op
{each("let const.pins[{k}] = v(if_p_{k}) - v(if_n_{k})")}
destroy all
let instance = vector({INSTANCES})
setscale instance
wrdata comparators found pins undecided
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
    """Balance offset, group weights and comparator offset of INSTANCES draws at the sample's corner."""
    folder = Path(folder)
    text = Path(header).read_text()
    def solve(k, _):
        work = folder / f"instance_{k:02d}"
        work.mkdir(exist_ok=True)
        (work / "header.spice").write_text(seeded(text, k))
        runs.run(work, "instance", instance_deck(work / "header.spice", netlist, root, pdk))
        levels = records.read_wrdata(work / "instance_trim")
        if levels.scale != "codes":
            raise MismatchError(f"{levels.path}: the scale is {levels.scale!r}, not codes")
        return (records.require(levels, "codes", "ifd"),
                records.require(records.read_wrdata(work / "instance_if"), "start", "slope", "common"))

    solved_runs = runs.share(INSTANCES, solve, folder / "instances")
    trims = [trim for trim, _ in solved_runs]
    probes = [probe for _, probe in solved_runs]

    codes = trims[0][0]
    if any(list(other) != list(codes) for other, _ in trims):
        raise MismatchError("the instances were solved at different codes")
    start, slope, common = (np.array([float(probe[index][0]) for probe in probes]) for index in range(3))
    solved(folder, "common", common)
    if np.any(slope <= 0):
        raise MismatchError(f"an IF differential resistance is not positive: {slope}")

    runs.run(folder, "comparators", comparator_deck(header, netlist, pdk, float(np.mean(common)), float(np.mean(slope))))
    decided = records.read_wrdata(folder / "comparators")
    if decided.scale != "instance":
        raise MismatchError(f"{decided.path}: the scale is {decided.scale!r}, not instance")
    found, pins, undecided = records.require(decided, "found", "pins", "undecided")
    if len(found) != INSTANCES:
        raise MismatchError(f"{decided.path}: {len(found)} comparators, expected {INSTANCES}")

    write_records(folder, codes, [level for _, level in trims],
                  {"start": start, "slope": slope, "common": common, "found": found, "pins": pins,
                   "undecided": undecided})
    return read(folder)


def write_records(folder, codes, levels, table):
    """The per-instance results as the two records that read() takes."""
    folder = Path(folder)
    with open(folder / "instances_trim", "w") as handle:
        names = ["codes"] + [f"ifd_{k}" for k in range(len(levels))]
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in np.column_stack([codes, *levels]):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")
    with open(folder / "instances_comparator", "w") as handle:
        names = ["instance", *table]
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        columns = [np.arange(len(levels), dtype=float), *table.values()]
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")
