"""Trim DAC figures from the differential IF at code 32 and with each bit toggled."""

import math
import os
import sys
from dataclasses import dataclass

from kettlemixer import records

BITS = 6
BALANCE = 32
FULL_SCALE = 2 ** BITS - 1
DRAW_TOLERANCE = 1e-6      # V between the two solutions at code 32


class TrimError(ValueError):
    pass


@dataclass
class Trim:
    offset: float          # V at code 32
    weights: list          # V each bit removes from v(if_p) - v(if_n), bit 0 first
    step: float            # V, full span over 63
    carry_errors: list     # steps, code 2^k - 1 to 2^k
    headroom: float        # V inside the reachable range


def toggled(code, bit):
    return code ^ (1 << bit)


def levels_by_code(codes, levels):
    """Map each code to its level, requiring code 32, each toggle of it, and a repeat of code 32."""
    found = {}
    for code, level in zip(codes, levels):
        if code != round(code) or not 0 <= code <= FULL_SCALE:
            raise TrimError(f"code {code} is not a 6-bit code")
        code = int(round(code))
        if code in found and abs(found[code] - level) > DRAW_TOLERANCE:
            raise TrimError(f"code {code} solved twice gave {found[code]:.6g} V and {level:.6g} V, so the draw changed")
        found[code] = float(level)
    needed = [BALANCE] + [toggled(BALANCE, bit) for bit in range(BITS)]
    missing = [code for code in needed if code not in found]
    if missing:
        raise TrimError(f"no level at code(s) {', '.join(map(str, missing))}")
    if list(codes).count(BALANCE) < 2:
        raise TrimError("code 32 was solved only once, so the draw is not checked")
    return found


def analyse(found, base=BALANCE):
    """Group weights, mean step, worst major carry and headroom, assuming superposition of the groups."""
    offset = found[base]
    weights = []
    for bit in range(BITS):
        other = found[toggled(base, bit)]
        if base & (1 << bit):
            weights.append(other - offset)
        else:
            weights.append(offset - other)

    span = sum(weights)
    if span <= 0:
        raise TrimError(f"raising the code raised v(if_p) - v(if_n) (span {span:.6g} V)")
    step = span / FULL_SCALE

    carry_errors = [(weights[bit] - sum(weights[:bit])) / step - 1 for bit in range(BITS)]

    # Reachable range at codes 0 and 63, relative to the level at the base code
    top = offset + sum(weight for bit, weight in enumerate(weights) if base & (1 << bit))
    bottom = offset - sum(weight for bit, weight in enumerate(weights) if not base & (1 << bit))
    headroom = min(top, -bottom)
    return Trim(offset, weights, step, carry_errors, headroom)


def worst(values):
    """The value of largest magnitude."""
    return max(values, key=abs)


# RECORDS
# The mixer's deck writes one differential IF, the quadrature mixer's one for each path.
RECORDS = {
    "mixer": ("trim", {"ifd": ""}),
    "mixer_iq": ("trim_iq", {"ifi": "_i", "ifq": "_q"}),
}


def figures(path, top="mixer"):
    name, vectors = RECORDS[top]
    data = records.read_wrdata(os.path.join(path, name))
    if data.scale != "codes":
        raise TrimError(f"{data.path}: the scale is {data.scale!r}, not codes")
    found = {}
    for vector, suffix in vectors.items():
        (levels,) = records.require(data, vector)
        result = analyse(levels_by_code(data["codes"], levels))
        for bit, weight in enumerate(result.weights):
            print(f"{vector} bit {bit}: weight {weight * 1e3:.4f} mV, carry error {result.carry_errors[bit]:+.3f} steps")
        found.update({
            f"offset{suffix}_mv": 1e3 * result.offset,
            f"lsb{suffix}_mv": 1e3 * result.step,
            f"carry_error{suffix}_lsb": abs(worst(result.carry_errors)),
            f"headroom{suffix}_mv": 1e3 * result.headroom,
        })
    return found


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    top = arguments[0] if arguments else "mixer"
    if top not in RECORDS or len(arguments) > 1:
        print(f"usage: python -m kettlemixer.trim [{' | '.join(RECORDS)}]", file=sys.stderr)
        return 2
    try:
        found = figures(os.environ.get("SIGNOFF_DIR", "."), top)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
