import math
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23          # J/K
SOURCE_RESISTANCE = 100.0         # ohm, differential RF source
SQUARE_WAVE_FOLDING = math.pi ** 2 / 8  # sum of 1/n^2 over odd LO harmonics


class NoiseEstimate(NamedTuple):
    source: float           # source noise, signal and image sidebands
    transconductor: float   # transconductor noise folded from odd LO harmonics
    load: float             # IF load noise referred to the input
    factor: float           # SSB noise factor, sum of the three terms
    figure_db: float


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive and finite, got {value}")


def input_noise_factor(input_density, temperature, resistance=SOURCE_RESISTANCE):
    """Noise factor from an input-referred noise density in V^2/Hz.

    The density is referred to the open-circuit source voltage and includes
    the source resistance, so the factor is density / (4 k T R).  Note that
    ngspice writes inoise_spectrum in V/sqrt(Hz) unless sqrnoise is set, so
    square it first.
    """
    _positive("temperature", temperature)
    _positive("resistance", resistance)
    density = np.asarray(input_density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density must be finite and non-negative")
    return density / (4.0 * BOLTZMANN * temperature * resistance)


def ssb_noise_figure(transconductor_factor, load_density, conversion_gain, temperature):
    """Estimate of the mixer SSB noise figure, assuming ideal square-wave commutation.

        F_ssb = 2 (1 + (F_tc - 1) pi^2/8) + S_load / (CG^2 k T R),  R = 100 ohm

    F_tc is the DSB noise factor of the transconductor with its match and
    coils at the RF (see input_noise_factor).  Its own white noise folds from
    every odd LO harmonic, weighted pi^2/8 per sideband against the (2/pi)^2
    signal gain at the fundamental.  The source noise passes the narrow-band
    match only near the signal and its image, which gives the factor 2.

    S_load is the differential output noise density of the loads at the IF in
    V^2/Hz.  CG is the linear conversion voltage gain from the differential
    port terminals to the IF output.  The load noise is therefore referred to
    the port terminals, where a matched source delivers kTR per Hz (a quarter
    of its open-circuit 4kTR).  This is an estimate only, because it leaves
    out the switch noise, the finite LO slope and any noise of the LO path.
    """
    _positive("conversion gain", conversion_gain)
    _positive("temperature", temperature)
    if not math.isfinite(transconductor_factor) or transconductor_factor < 1 - 1e-9:
        raise ValueError(f"transconductor noise factor must be at least 1, got {transconductor_factor}")
    if not math.isfinite(load_density) or load_density < 0:
        raise ValueError(f"load noise density must be finite and non-negative, got {load_density}")

    source = 2.0
    transconductor = 2.0 * (transconductor_factor - 1.0) * SQUARE_WAVE_FOLDING
    port_source_density = BOLTZMANN * temperature * SOURCE_RESISTANCE
    load = load_density / (conversion_gain ** 2 * port_source_density)

    factor = source + transconductor + load
    return NoiseEstimate(source, transconductor, load, factor, 10.0 * math.log10(factor))
