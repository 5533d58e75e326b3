from typing import NamedTuple

import numpy as np


class CompressionPoint(NamedTuple):
    value: float              # input power, dBm
    is_lower_bound: bool      # gain never fell 1 dB within the levels
    small_signal_gain: float  # dB, at the lowest level


def input_p1db(input_dbm, gain_db):
    """Input 1 dB compression point from gains at rising input levels.

    The small-signal gain is the gain at the lowest level.  P1dB is where the
    gain first falls 1 dB below it, found by linear interpolation between the
    two levels that bracket the crossing.  If the gain never falls that far,
    the highest level is returned as a lower bound.
    """
    levels = np.asarray(input_dbm, dtype=float)
    gains = np.asarray(gain_db, dtype=float)
    if levels.ndim != 1 or gains.shape != levels.shape:
        raise ValueError(f"levels and gains must be 1-D of equal length, got {levels.shape} and {gains.shape}")
    if levels.size < 3:
        raise ValueError(f"need at least three input levels, got {levels.size}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("input levels or gains contain NaN or infinite values")
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"input levels must rise strictly: {levels.tolist()}")

    reference = float(gains[0])
    target = reference - 1.0
    below = np.nonzero(gains <= target)[0]
    if below.size == 0:
        return CompressionPoint(float(levels[-1]), True, reference)

    upper = int(below[0])
    lower = upper - 1
    slope = (levels[upper] - levels[lower]) / (gains[upper] - gains[lower])
    value = levels[lower] + (target - gains[lower]) * slope
    return CompressionPoint(float(value), False, reference)
