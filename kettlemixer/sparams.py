from typing import NamedTuple

import numpy as np

REFERENCE_IMPEDANCE = 100.0  # ohm, differential RF port


class Reflection(NamedTuple):
    s11: complex
    s11_db: float
    zin: complex  # ohm


def _finite(name, value):
    value = np.asarray(value)
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return value


def s11(port_voltage, source_voltage):
    """Reflection of a port driven by open-circuit voltage Vs through the reference impedance.

    S11 = 2 Vport / Vs - 1, from the voltage across the port terminals.
    """
    port_voltage = _finite("port voltage", port_voltage)
    source_voltage = _finite("source voltage", source_voltage)
    if np.any(source_voltage == 0):
        raise ValueError("source voltage is zero")
    return 2.0 * port_voltage / source_voltage - 1.0


def s11_db(reflection):
    reflection = _finite("S11", reflection)
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(reflection))


def input_impedance(reflection, reference=REFERENCE_IMPEDANCE):
    reflection = _finite("S11", reflection)
    if np.any(reflection == 1):
        raise ValueError("S11 = 1 is an open port, input impedance is unbounded")
    return reference * (1.0 + reflection) / (1.0 - reflection)


def at_frequency(frequency, values, target):
    """Interpolate a complex AC sweep at one frequency, real and imaginary parts separately."""
    frequency = _finite("frequency", np.asarray(frequency, dtype=float))
    values = _finite("values", np.asarray(values, dtype=complex))
    if frequency.ndim != 1 or values.shape != frequency.shape or frequency.size < 1:
        raise ValueError(f"frequency and values must be 1-D of equal length, got {frequency.shape} and {values.shape}")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("sweep frequencies must rise strictly")
    if not (frequency[0] <= target <= frequency[-1]):
        raise ValueError(f"{target:.6g} Hz is outside the sweep [{frequency[0]:.6g}, {frequency[-1]:.6g}] Hz")
    real = np.interp(target, frequency, values.real)
    imaginary = np.interp(target, frequency, values.imag)
    return complex(real, imaginary)


def reflection_at(frequency, port_voltage, source_voltage, target, reference=REFERENCE_IMPEDANCE):
    """S11, |S11| in dB and Zin at one frequency of an AC sweep of the port voltage."""
    port = at_frequency(frequency, port_voltage, target)
    reflection = complex(s11(port, source_voltage))
    return Reflection(reflection, float(s11_db(reflection)), complex(input_impedance(reflection, reference)))
