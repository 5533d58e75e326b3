from typing import NamedTuple

import numpy as np

COHERENCE_TOLERANCE = 1e-6  # cycles


class Tone(NamedTuple):
    amplitude: complex  # peak, phase referred to t = 0
    dc: float           # mean over the window


def _series(time, values):
    if np.iscomplexobj(time) or np.iscomplexobj(values):
        raise ValueError("transient record must be real")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time and values must be 1-D of equal length, got {time.shape} and {values.shape}")
    if time.size < 2:
        raise ValueError("record has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("record contains NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, values


def resample(time, values, start, period, points=4096):
    """Interpolate a transient record linearly onto points uniform samples over [start, start + period)."""
    time, values = _series(time, values)
    if not (np.isfinite(start) and np.isfinite(period) and period > 0):
        raise ValueError(f"bad window: start {start}, period {period}")
    if int(points) != points or points < 2:
        raise ValueError(f"points must be an integer of at least 2, got {points}")
    points = int(points)

    slack = 1e-9 * period
    if start < time[0] - slack or start + period > time[-1] + slack:
        raise ValueError(f"window [{start:.6g}, {start + period:.6g}] s leaves the record [{time[0]:.6g}, {time[-1]:.6g}] s")

    grid = start + period * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, period, points=4096):
    """Complex peak amplitude of one tone in a transient record, and the mean.

    The record is resampled over [start, start + period), which must hold a
    whole number of cycles of frequency.  A tone A cos(2 pi f t + phi) gives
    amplitude A exp(j phi), so A sin(2 pi f t) gives -jA.
    """
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency must be positive, got {frequency}")
    cycles = frequency * period
    if abs(cycles - round(cycles)) > COHERENCE_TOLERANCE:
        raise ValueError(f"{frequency:.6g} Hz makes {cycles:.9g} cycles in {period:.6g} s, not a whole number")
    if round(cycles) >= points / 2:
        raise ValueError(f"{frequency:.6g} Hz is above half the sample rate of {points} points in {period:.6g} s")

    grid, samples = resample(time, values, start, period, points)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return Tone(complex(2.0 * np.mean(samples * phasor)), float(np.mean(samples)))


def dbm(amplitude, resistance):
    """Power in dBm of a tone of the given peak amplitude (V) across resistance (ohm)."""
    if not (np.isfinite(resistance) and resistance > 0):
        raise ValueError(f"resistance must be positive, got {resistance}")
    if not np.isfinite(amplitude):
        raise ValueError(f"amplitude is not finite: {amplitude}")
    power = abs(amplitude) ** 2 / (2.0 * resistance)
    with np.errstate(divide="ignore"):
        return float(10.0 * np.log10(power / 1e-3))
