"""Two-tone intermodulation of the mixer from coherent IF records."""

import math
from typing import NamedTuple

from kettlemixer import spectrum

LO = 855e6
TONES = (900e6, 905e6)
RECORD = 200e-9            # 180 and 181 RF cycles, 171 LO cycles
FLOOR_MARGIN = 20.0        # dB the single-tone floor must sit under the IM3


class Intermod(NamedTuple):
    level_dbm: float       # available power of each tone at the port
    fundamental_db: float  # weaker of the two IF fundamentals, dB re 1 V
    im3_db: float          # stronger of the two IM3 products, dB re 1 V
    floor_db: float        # stronger single-tone product at the IM3 bins, dB re 1 V

    @property
    def iip3_dbm(self):
        return self.level_dbm + (self.fundamental_db - self.im3_db) / 2

    @property
    def above_floor(self):
        return self.im3_db - self.floor_db >= FLOOR_MARGIN


def if_frequencies(tones=TONES):
    """IF fundamentals and lower and upper IM3 products of the two tones."""
    low, high = (tone - LO for tone in tones)
    return (low, high), (2 * low - high, 2 * high - low)


def _db(amplitude):
    if amplitude <= 0 or not math.isfinite(amplitude):
        raise ValueError(f"tone amplitude must be positive and finite, got {amplitude}")
    return 20 * math.log10(amplitude)


def measure(two_tone, single_tone, start, level_dbm, tones=TONES, record=RECORD):
    """IF fundamentals and IM3 of a two-tone record, with the floor of a single-tone record at the same level.

    Each record is a pair (time, IF voltage), read over [start, start + record).
    """
    fundamentals, products = if_frequencies(tones)
    wanted = [abs(spectrum.tone(*two_tone, frequency, start, record).amplitude) for frequency in fundamentals]
    im3 = [abs(spectrum.tone(*two_tone, frequency, start, record).amplitude) for frequency in products]
    floor = [abs(spectrum.tone(*single_tone, frequency, start, record).amplitude) for frequency in products]
    if min(wanted) <= max(im3):
        raise ValueError(f"an IF fundamental ({min(wanted):.3g} V) is no larger than the IM3 ({max(im3):.3g} V)")
    return Intermod(level_dbm, _db(min(wanted)), _db(max(im3)), _db(max(max(floor), 1e-30)))


def im3_slope(low, high):
    """Rise of the IM3 product in dB per dB of input between two levels."""
    if high.level_dbm <= low.level_dbm:
        raise ValueError(f"levels must rise: {low.level_dbm} then {high.level_dbm} dBm")
    return (high.im3_db - low.im3_db) / (high.level_dbm - low.level_dbm)
