"""Offset calibration of the mixer model with the trim SAR over seeded mismatch draws."""

import csv
import math
import os
import resource
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kettlemixer import decks, loop, mismatch, post, records, runs, spectrum

MODEL = decks.ROOT / "build" / "model" / "mixer.osdi"
IMAGE = decks.ROOT / "build" / "rtl" / "trim_sar_cosim.vvp"

DRAWS = 200
BITS = 6
FULL_SCALE = 2 ** BITS - 1

# TIMING OF A DRAW
# The clock and reset are those of the startup bench. Done rises ten edges after the release,
# and the transient runs long enough for a search of the full 16-cycle budget, so a slower
# search is measured rather than cut off.
RELEASE = 515e-9
PERIOD = 50e-9
FIRST_EDGE = 5e-9
BUDGET = 16
SETTLE = 20e-9             # after done, about 13 time constants of the IF
MUTED_START = RELEASE - 40e-9
STOP = FIRST_EDGE + PERIOD * (math.ceil((RELEASE - FIRST_EDGE) / PERIOD) + BUDGET - 1) + SETTLE + post.RECORD
SAVED_FROM = MUTED_START - 10e-9
MAX_STEP = 100e-12       # against a 20 ps step, 50 ps and 100 ps moved a residual of 3.46 mV by 27 uV and 0.1 uV

OFFSET_CHECK = 20e-6       # V, muted record against the drawn offset


class CalibrationError(RuntimeError):
    pass


# LOOP PARAMETERS

def loop_parameters(folder, includes):
    """Gain, IF output, mute and ripple of the model from the transistor loop deck at the corner."""
    decks.run(decks.compose(loop.TEMPLATE, folder, includes))
    found = loop.parameters(folder)
    values = {"gc": found.gc, "r_if": found.r_if, "c_if": found.c_if, "v_cm": found.v_cm,
              "mute_db": found.mute_db, "ripple": found.ripple}
    print("loop: " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()))
    return values


# SPREADS

@dataclass
class Spreads:
    offset_mean: float         # V at code 32
    offset_sigma: float
    comparator_mean: float     # V at the pins
    comparator_sigma: float
    weight_means: list         # V, bit 0 first
    unit_sigma: float          # V, spread of one unit of bit 0


def spreads(instances):
    """Means and sample sigmas over the measured instances, with a unit sigma pooled over the groups.

    A group of 2^j units has a variance of 2^j unit variances, so each group's variance over
    2^j is one estimate of the unit variance, and the estimates are averaged.
    """
    if len(instances) < 2:
        raise CalibrationError(f"{len(instances)} instance(s) give no spread")
    offsets = np.array([instance.offset for instance in instances])
    comparators = np.array([instance.comparator for instance in instances])
    weights = np.array([instance.weights for instance in instances])
    if weights.shape[1] != BITS:
        raise CalibrationError(f"an instance has {weights.shape[1]} group weights, not {BITS}")
    variances = weights.var(axis=0, ddof=1) / 2.0 ** np.arange(BITS)
    return Spreads(
        offset_mean=float(offsets.mean()),
        offset_sigma=float(offsets.std(ddof=1)),
        comparator_mean=float(comparators.mean()),
        comparator_sigma=float(comparators.std(ddof=1)),
        weight_means=[float(value) for value in weights.mean(axis=0)],
        unit_sigma=float(math.sqrt(variances.mean())),
    )


def common_scale(instances):
    """Sigma of each instance's mean step, and the unit sigma in steps once that step is divided out.

    The groups of one instance share its bias and loads, so a common scale moves them together
    and inflates the unit sigma pooled from the raw weights. These figures separate the two.
    """
    weights = np.array([instance.weights for instance in instances])
    steps = weights.sum(axis=1) / FULL_SCALE
    normalised = weights / steps[:, None]
    variances = normalised.var(axis=0, ddof=1) / 2.0 ** np.arange(BITS)
    return float(steps.std(ddof=1)), float(math.sqrt(variances.mean()))


# DRAWS

@dataclass
class Draw:
    offset: float              # V at code 32
    comparator: float          # V at the pins
    weights: list              # V, bit 0 first

    @property
    def step(self):
        return sum(self.weights) / FULL_SCALE


def generator(seed, corner):
    """Random generator of one corner and sample, the same on every run and machine."""
    return np.random.default_rng([int(seed), zlib.crc32(corner.encode())])


def draws(found, rng, count=DRAWS):
    result = []
    scale = np.sqrt(2.0 ** np.arange(BITS)) * found.unit_sigma
    for _ in range(count):
        offset = rng.normal(found.offset_mean, found.offset_sigma)
        comparator = rng.normal(found.comparator_mean, found.comparator_sigma)
        weights = np.array(found.weight_means) + rng.normal(0.0, 1.0, BITS) * scale
        if np.any(weights <= 0):
            raise CalibrationError(f"a drawn group weight is not positive: {weights}")
        result.append(Draw(float(offset), float(comparator), [float(value) for value in weights]))
    return result


def resistance(values):
    """The model's DC differential resistance at the IF with the load across it."""
    return values["r_if"] * loop.LOAD_RESISTANCE / (values["r_if"] + loop.LOAD_RESISTANCE)


def model_card(draw, values):
    """Model parameters of one draw, with the volts at the IF turned into the model's currents."""
    ohms = resistance(values)
    card = {
        "gc": values["gc"],
        "c3": 0.0,
        "mute_db": values["mute_db"],
        "r_if": values["r_if"],
        "c_if": values["c_if"],
        "v_cm": values["v_cm"],
        "ripple": values["ripple"],
        "i_offset": draw.offset / ohms,
        "v_os": draw.comparator,
    }
    for bit, weight in enumerate(draw.weights):
        card[f"w{bit}"] = weight / ohms
    return card


# DRAW DECK

def draw_deck(card, vdd, record):
    parameters = "\n".join(f"+ {name}={value:.9g}" for name, value in card.items())
    return f"""offset calibration of the mixer model with the trim SAR on one mismatch draw
.param vdd = {vdd}

* SUPPLY
vsupply vdd 0 {{vdd}}

* RF PORT, -40 DBM THROUGHOUT
vrfp rfsp 0 dc 0 sin(0 4.4721m 900e6)
vrfn rfsn 0 dc 0 sin(0 -4.4721m 900e6)
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* LO, 0.6 V PEAK DIFFERENTIAL OPEN CIRCUIT, 50 OHM A SIDE
vlop losp 0 dc 0 sin(0 0.3 855e6)
vlon losn 0 dc 0 sin(0 -0.3 855e6)
rlop losp lo_p 50
rlon losn lo_n 50

* CLOCK AND RESET
* rst_n starts high for 0.5 ns because the Icarus shim misses a reset that is low from time zero.
vclock clock 0 pulse(0 {{vdd}} 5n 100p 100p 24.9n 50n)
vreset reset 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0 {RELEASE * 1e9:g}n 0 {RELEASE * 1e9 + 0.1:g}n {{vdd}})

* SAR LOGIC
* inputs [clk rst_n comp], outputs [trim5 .. trim0 mute done comp_clk]
* As in the startup bench, the SAR runs under its d_cosim top, whose output prelude is gated
* off until 1 ns (rtl/trim_sar_cosim.sv).
abridge [clock reset comp] [clk_d rst_d comp_d] in_bridge
.model in_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=20p fall_delay=20p
asar [clk_d rst_d comp_d] [t5_c t4_c t3_c t2_c t1_c t0_c mute_c done_c cclk_c] sar
.model sar d_cosim simulation="ivlng" sim_args=["{IMAGE}"] delay=300p
venable enable 0 pwl(0 0 1n 0 1.001n {{vdd}})
aenable [enable] [enable_d] in_bridge
ag5 [t5_c enable_d] t5_d gate
ag4 [t4_c enable_d] t4_d gate
ag3 [t3_c enable_d] t3_d gate
ag2 [t2_c enable_d] t2_d gate
ag1 [t1_c enable_d] t1_d gate
ag0 [t0_c enable_d] t0_d gate
agm [mute_c enable_d] mute_d gate
agd [done_c enable_d] done_d gate
agk [cclk_c enable_d] cclk_d gate
.model gate d_and rise_delay=1p fall_delay=1p
adac [t5_d t4_d t3_d t2_d t1_d t0_d mute_d done_d cclk_d] [t5_b t4_b t3_b t2_b t1_b t0_b mute_b done_b cclk_b] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=150p t_fall=150p

* LOGIC TO MODEL PINS
* No kit cells here, so each bridge drives its pin through 200 ohm into the pin's wiring.
rt5 t5_b trim5 200
rt4 t4_b trim4 200
rt3 t3_b trim3 200
rt2 t2_b trim2 200
rt1 t1_b trim1 200
rt0 t0_b trim0 200
rmt mute_b mute 200
rck cclk_b comp_clk 200
rdn done_b done 200
ct5 trim5 0 5f
ct4 trim4 0 5f
ct3 trim3 0 5f
ct2 trim2 0 5f
ct1 trim1 0 5f
ct0 trim0 0 5f
cmt mute 0 20f
cck comp_clk 0 5f
cdn done 0 5f

* MIXER MODEL AND IF LOAD
nmixer vdd 0 rf_p rf_n lo_p lo_n if_p if_n mute trim0 trim1 trim2 trim3 trim4 trim5 comp_clk comp draw
.model draw mixer
{parameters}
rifl if_p if_n 2k
cifl if_p if_n 1p
ccomp comp 0 5f

.control
pre_osdi {MODEL}
set num_threads=1
set wr_singlescale
set wr_vecnames
save if_p if_n clock reset done
tran {MAX_STEP:g} {STOP:g} {SAVED_FROM:g} {MAX_STEP:g}
let ifd = v(if_p) - v(if_n)
let clk = v(clock)
let rst = v(reset)
let ready = v(done)
wrdata {record} ifd clk rst ready
.endc
.end
"""


# DRAW RECORDS

@dataclass
class Outcome:
    before: float              # V at code 32 with the mute on
    residual: float            # V after done
    cycles: int                # rising clock edges from the release to done
    done: float                # s


def outcome(path):
    """Offset before and after the search, and its length, from the record of one draw."""
    data = records.read_wrdata(path)
    if data.scale != "time":
        raise CalibrationError(f"{path}: the scale is {data.scale!r}, not time")
    time, output, clock, reset, ready = records.require(data, "time", "ifd", "clk", "rst", "ready")
    threshold = 0.5 * float(np.max(clock))
    if threshold <= 0:
        raise CalibrationError(f"{path}: the clock never rose")

    releases = post.rising(time, reset, threshold, time[0])
    if not releases:
        raise CalibrationError(f"{path}: rst_n was never released")
    release = releases[0]
    finished = post.rising(time, ready, threshold, release)
    if not finished:
        raise CalibrationError(f"{path}: done never rose after the release of rst_n")
    done = finished[0]
    if done + SETTLE + post.RECORD > time[-1]:
        raise CalibrationError(f"{path}: the record ends before the settled record after done")
    edges = post.rising(time, clock, threshold, release)
    cycles = len([edge for edge in edges if edge <= done])

    muted_start = release - (RELEASE - MUTED_START)
    if muted_start < time[0]:
        raise CalibrationError(f"{path}: the record starts after the muted record")
    before = spectrum.tone(time, output, post.IF, muted_start, post.RECORD).dc
    after = spectrum.tone(time, output, post.IF, done + SETTLE, post.RECORD).dc
    return Outcome(before, after, cycles, done)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_draw(folder, index, card, vdd):
    name = f"draw_{index:03d}"
    runs.run(folder, name, draw_deck(card, vdd, name))
    result = outcome(folder / name)
    (folder / name).unlink()
    return result


# FIGURES

@dataclass
class Summary:
    residual: float            # V, largest magnitude
    cycles: int
    before: float              # V, largest magnitude
    step: float                # V, mean


def summarise(drawn, outcomes):
    if not outcomes or len(drawn) != len(outcomes):
        raise CalibrationError(f"{len(outcomes)} outcomes for {len(drawn)} draws")
    return Summary(
        residual=max(abs(result.residual) for result in outcomes),
        cycles=max(result.cycles for result in outcomes),
        before=max(abs(result.before) for result in outcomes),
        step=float(np.mean([draw.step for draw in drawn])),
    )


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CalibrationError(f"{', '.join(missing)} not set")
    if not os.environ.get("PDK_ROOT"):
        raise CalibrationError("PDK_ROOT is not set, so the kit's standard cells cannot be included")
    return {name: os.environ[name] for name in names}


def write_table(path, drawn, outcomes):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["draw", "offset_mv", "comparator_mv", "step_mv", "before_mv", "residual_mv", "cycles"])
        for index, (draw, result) in enumerate(zip(drawn, outcomes)):
            table.writerow([index, f"{draw.offset * 1e3:.4f}", f"{draw.comparator * 1e3:.4f}", f"{draw.step * 1e3:.4f}",
                            f"{result.before * 1e3:.4f}", f"{result.residual * 1e3:.4f}", result.cycles])


def calibrate(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]
    seed = settings["SIGNOFF_SEED"]
    for needed in (MODEL, IMAGE):
        if not needed.is_file():
            raise CalibrationError(f"{needed} is missing (make model rtl)")

    # MISMATCHED INSTANCES
    spent = child_seconds()
    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
    instances = mismatch.measure(folder, *includes, decks.ROOT, os.environ["PDK_ROOT"])
    print(f"instances: {len(instances)} measured, {child_seconds() - spent:.1f} s CPU")
    found = spreads(instances)
    print(f"balance offset: mean {found.offset_mean * 1e3:+.3f} mV, sigma {found.offset_sigma * 1e3:.3f} mV")
    print(f"comparator offset: mean {found.comparator_mean * 1e3:+.3f} mV, sigma {found.comparator_sigma * 1e3:.3f} mV")
    print("group weights: " + ", ".join(f"{value * 1e3:.4f}" for value in found.weight_means) + " mV, bit 0 first")
    print(f"unit sigma: {found.unit_sigma * 1e6:.2f} uV, {found.unit_sigma / found.weight_means[0] * 100:.2f}% of bit 0")
    step_sigma, unit_steps = common_scale(instances)
    print(f"common scale: step sigma {step_sigma * 1e6:.2f} uV over the instances, "
          f"unit sigma {unit_steps * 100:.2f}% of a step with each instance's step divided out")

    # MODEL DRAWS
    fitted = loop_parameters(folder, includes)
    drawn = draws(found, generator(seed, corner))
    work = folder / "draws"
    work.mkdir(exist_ok=True)
    spent = child_seconds()
    outcomes = runs.share(len(drawn), lambda index, where: run_draw(where, index, model_card(drawn[index], fitted),
                                                                     settings["SIGNOFF_VDD"]), work)
    for index, (draw, result) in enumerate(zip(drawn, outcomes)):
        if abs(result.before - draw.offset) > OFFSET_CHECK:
            raise CalibrationError(f"draw {index}: the muted record gives {result.before * 1e3:.4f} mV "
                                   f"for a drawn offset of {draw.offset * 1e3:.4f} mV")
    seconds = child_seconds() - spent
    print(f"draws: {len(drawn)} in {seconds:.1f} s CPU, {seconds / len(drawn):.2f} s a draw")
    write_table(folder / "draws.csv", drawn, outcomes)

    summary = summarise(drawn, outcomes)
    worst = max(range(len(outcomes)), key=lambda index: abs(outcomes[index].residual))
    print(f"worst residual at draw {worst}: offset {drawn[worst].offset * 1e3:+.3f} mV, "
          f"comparator {drawn[worst].comparator * 1e3:+.3f} mV, residual {outcomes[worst].residual * 1e3:+.3f} mV")
    return summary


def main():
    try:
        summary = calibrate(environment())
    except (CalibrationError, decks.DeckError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures = {
        "residual_offset_mv": 1e3 * summary.residual,
        "cycles": summary.cycles,
        "offset_before_mv": 1e3 * summary.before,
        "lsb_mv": 1e3 * summary.step,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
