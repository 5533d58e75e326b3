"""Mismatch of the mixer from sixteen transistor draws at the sample's corner."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kettlemixer import decks, records, runs, trim

INSTANCES = 16
CODES = (32, 33, 34, 36, 40, 48, 0, 32)
UNSOLVED = 99.0            # V, left in a record where an operating point failed

# COMPARATOR SEARCH
SPAN = 0.08                # V either side of zero at the pins, wide enough for a systematic offset
TRIALS = 10                # 156 uV steps, a quarter of a percent on a 0.66 mV sigma
EDGE = 2 * SPAN / 2 ** TRIALS


class MismatchError(ValueError):
    pass


@dataclass
class Instance:
    offset: float          # V at code 32
    weights: list          # V each group removes, bit 0 first
    comparator: float      # V at the pins where comp flips
    common: float          # V, IF common mode at code 32


# INSTANCES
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


INSTANCE = decks.ROOT / "benches" / "calibration" / "instance.sp"
COMPARATORS = decks.ROOT / "benches" / "calibration" / "comparators.sp"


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


def measure(folder, header, netlist):
    """Balance offset, group weights and comparator offset of INSTANCES draws at the sample's corner."""
    folder = Path(folder)
    text = Path(header).read_text()
    def solve(k, _):
        work = folder / f"instance_{k:02d}"
        work.mkdir(exist_ok=True)
        (work / "header.spice").write_text(seeded(text, k))
        runs.run(decks.compose(INSTANCE, work, [work / "header.spice", netlist], {"unsolved": UNSOLVED}))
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

    runs.run(decks.compose(COMPARATORS, folder, [header, netlist],
                           {"common": float(np.mean(common)), "side": float(np.mean(slope)) / 2,
                            "trials": TRIALS, "span": SPAN, "unsolved": UNSOLVED}))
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
