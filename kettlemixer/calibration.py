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
    step_mean: float           # V, an instance's span from code 0 to 63 over 63
    step_sigma: float          # V, spread of that step over the instances
    shape: list                # group weights in steps, bit 0 first
    unit_sigma: float          # steps, spread of one unit with each instance's step divided out

    @property
    def weight_means(self):
        return [self.step_mean * value for value in self.shape]


def spreads(instances):
    """Means and sample sigmas over the measured instances, with the common scale taken apart.

    The groups of one instance share its reference current and loads, so a scale common to
    them moves every group together. Each instance's weights are divided by its own step, and
    the unit sigma is pooled from what is left: a group of 2^j units has a variance of 2^j
    unit variances, so each group's variance over 2^j is one estimate, and they are averaged.
    """
    if len(instances) < 2:
        raise CalibrationError(f"{len(instances)} instance(s) give no spread")
    offsets = np.array([instance.offset for instance in instances])
    comparators = np.array([instance.comparator for instance in instances])
    weights = np.array([instance.weights for instance in instances])
    if weights.shape[1] != BITS:
        raise CalibrationError(f"an instance has {weights.shape[1]} group weights, not {BITS}")
    steps = weights.sum(axis=1) / FULL_SCALE
    if np.any(steps <= 0):
        raise CalibrationError(f"an instance's step is not positive: {steps}")
    normalised = weights / steps[:, None]
    variances = normalised.var(axis=0, ddof=1) / 2.0 ** np.arange(BITS)
    return Spreads(
        offset_mean=float(offsets.mean()),
        offset_sigma=float(offsets.std(ddof=1)),
        comparator_mean=float(comparators.mean()),
        comparator_sigma=float(comparators.std(ddof=1)),
        step_mean=float(steps.mean()),
        step_sigma=float(steps.std(ddof=1)),
        shape=[float(value) for value in normalised.mean(axis=0)],
        unit_sigma=float(math.sqrt(variances.mean())),
    )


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
    """Draws of offset, comparator offset and group weights, each from its measured spread.

    A draw's step comes from the spread of the instances' steps, and its units spread about
    that step by the unit sigma in steps, so the two are never pooled.
    """
    result = []
    unit_scale = np.sqrt(2.0 ** np.arange(BITS)) * found.unit_sigma
    for _ in range(count):
        offset = rng.normal(found.offset_mean, found.offset_sigma)
        comparator = rng.normal(found.comparator_mean, found.comparator_sigma)
        step = rng.normal(found.step_mean, found.step_sigma)
        weights = step * (np.array(found.shape) + rng.normal(0.0, 1.0, BITS) * unit_scale)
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

DRAW = decks.ROOT / "benches" / "calibration" / "draw.sp"
RECORD_NAME = "draw"


def draw_deck(folder, name, parameters, vdd):
    """The draw deck filled in for one card, written into folder beside that card."""
    path = Path(folder) / f"{name}.card"
    path.write_text(decks.card("draw", parameters))
    return decks.compose(DRAW, folder, [path], {"vdd": vdd, "step": MAX_STEP, "stop": STOP, "start": SAVED_FROM},
                         name=f"{name}.sp")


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


def run_draw(folder, index, parameters, vdd):
    """One draw in folder; the record is read and removed before the worker's next draw."""
    runs.run(draw_deck(folder, f"draw_{index:03d}", parameters, vdd))
    record = Path(folder) / RECORD_NAME
    result = outcome(record)
    record.unlink()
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
    instances = mismatch.measure(folder, *includes)
    print(f"instances: {len(instances)} measured, {child_seconds() - spent:.1f} s CPU")
    found = spreads(instances)
    print(f"balance offset: mean {found.offset_mean * 1e3:+.3f} mV, sigma {found.offset_sigma * 1e3:.3f} mV")
    print(f"comparator offset: mean {found.comparator_mean * 1e3:+.3f} mV, sigma {found.comparator_sigma * 1e3:.3f} mV")
    print("group weights: " + ", ".join(f"{value * 1e3:.4f}" for value in found.weight_means) + " mV, bit 0 first")
    print(f"step: mean {found.step_mean * 1e6:.2f} uV, sigma {found.step_sigma * 1e6:.2f} uV over the instances")
    print(f"unit sigma: {found.unit_sigma * 100:.2f}% of a step with each instance's step divided out")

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
