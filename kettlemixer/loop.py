"""Mute leak, LO ripple and IF impedance from the records of the loop deck."""

import cmath
import math
import os
from typing import NamedTuple

from kettlemixer import records, spectrum

RF = 900e6
LO = 855e6
IF = 45e6
INJECTION = 67.5e6         # differential current into the IF
INJECTED = 10e-6           # peak, sine
RECORD = 2 / IF            # 40 RF, 38 LO, 2 IF and 3 injection cycles
MUTED_START = 20e-9        # mute on
OPEN_START = 80e-9         # mute released at 70 ns
LOAD_RESISTANCE = 2e3      # the next stage, differential
LOAD_CAPACITANCE = 1e-12
TEMPLATE = os.path.join(os.path.dirname(__file__), os.pardir, "benches", "loop.sp")


class Loop(NamedTuple):
    r_if: float            # ohm, differential, own load alone
    c_if: float            # F, differential
    v_cm: float            # V
    offset: float          # V, differential IF DC with the mute on
    mute_db: float         # fall of the 45 MHz IF tone with the mute on
    ripple: float          # V, LO fundamental at the comparator input, peak
    gain_db: float         # port to IF with the mute off

    def load_impedance(self, frequency):
        """Differential IF impedance with the next stage across it."""
        admittance = (1 / self.r_if + 1 / LOAD_RESISTANCE
                      + 2j * math.pi * frequency * (self.c_if + LOAD_CAPACITANCE))
        return 1 / admittance

    @property
    def gc(self):
        """Conversion transconductance implied by the full-chain gain and the IF impedance."""
        return 10 ** (self.gain_db / 20) / abs(self.load_impedance(IF))


def own_impedance(loaded, frequency):
    """Resistance and capacitance of the IF alone, from its impedance with the next stage across."""
    admittance = 1 / loaded - 1 / LOAD_RESISTANCE - 2j * math.pi * frequency * LOAD_CAPACITANCE
    if admittance.real <= 0 or admittance.imag <= 0:
        raise ValueError(f"IF admittance {admittance:.4g} S is not a resistance with a capacitance")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * frequency)


def parameters(path):
    data = records.read_wrdata(os.path.join(path, "loop"))
    time, port, output, common, comparator, mute = records.require(data, "time", "rf", "ifd", "common", "cmp", "muted")
    rail = max(mute)
    on = [spectrum.tone(time, mute, IF, MUTED_START, RECORD).dc, spectrum.tone(time, mute, IF, OPEN_START, RECORD).dc]
    if not (on[0] > 0.9 * rail and on[1] < 0.1 * rail):
        raise ValueError(f"the mute is not on then off over the two records ({on[0]:.3g} V, {on[1]:.3g} V)")

    # Sine injection: a current I sin(w t) has the phasor -jI.
    injected = spectrum.tone(time, output, INJECTION, MUTED_START, RECORD).amplitude
    r_if, c_if = own_impedance(injected / (-1j * INJECTED), INJECTION)

    muted = spectrum.tone(time, output, IF, MUTED_START, RECORD)
    opened = spectrum.tone(time, output, IF, OPEN_START, RECORD)
    port_tone = spectrum.tone(time, port, RF, OPEN_START, RECORD).amplitude
    if abs(muted.amplitude) == 0 or abs(port_tone) == 0:
        raise ValueError("the muted IF or the port holds no tone at all")
    return Loop(
        r_if=r_if,
        c_if=c_if,
        v_cm=spectrum.tone(time, common, IF, MUTED_START, RECORD).dc,
        offset=muted.dc,
        mute_db=20 * math.log10(abs(opened.amplitude) / abs(muted.amplitude)),
        ripple=abs(spectrum.tone(time, comparator, LO, MUTED_START, RECORD).amplitude),
        gain_db=20 * math.log10(abs(opened.amplitude) / abs(port_tone)),
    )
