"""Image rejection, gain imbalance and phase error of the quadrature mixer from its image bench."""

import glob
import math
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from kettlemixer import records, spectrum
from kettlemixer.post import IF, RECORD, BenchError, db20, emit, folder

WANTED = 900e6
IMAGE = 810e6
START = 240e-9             # LO on before the record
LONGEST_STEP = 25e-12      # the deck's maximum step is 20 ps
SIGN_MARGIN_DB = 10.0      # wanted combination over the other one at 900 MHz
BASEBAND_SIGN = 1          # the baseband forms I - jQ
TONE_MARGIN_DB = 20.0      # the run's RF tone over the other run's at the port
SETTLED_DB = -60.0         # largest change of the IF since the record before, against the path


class Run(NamedTuple):
    port: complex          # differential RF port, at the run's frequency
    i: complex             # 45 MHz phasors of the IF outputs
    q: complex
    dc_i: float
    dc_q: float


# RECORDS

def read_run(path, name):
    data = records.read_wrdata(os.path.join(path, name))
    return records.require(data, "time", "rf", "ifi", "ifq")


def check_record(time, start):
    """Require the record to cover [start, start + RECORD] on the deck's fine time step."""
    if time[0] > start + 1e-9 * RECORD or time[-1] < start + RECORD * (1 - 1e-9):
        raise BenchError(f"the record [{time[0] * 1e9:.3f}, {time[-1] * 1e9:.3f}] ns does not hold the "
                         f"{RECORD * 1e9:.3f} ns from {start * 1e9:.3f} ns, so it is not coherent")
    window = (time >= start) & (time <= start + RECORD)
    longest = float(np.max(np.diff(time[window]))) if np.count_nonzero(window) > 1 else math.inf
    if longest > LONGEST_STEP:
        raise BenchError(f"the record has a {longest * 1e12:.1f} ps step, longer than {LONGEST_STEP * 1e12:g} ps")


def phasor(time, values, frequency=IF, start=START):
    return spectrum.tone(time, values, frequency, start, RECORD).amplitude


def measure(record, frequency, other, start=START):
    """Port tone and IF phasors of one run, after checking that the run's tone is the one at the port."""
    time, port, output_i, output_q = record
    check_record(time, start)
    port_tone = phasor(time, port, frequency, start)
    stray = phasor(time, port, other, start)
    if abs(port_tone) <= 10 ** (TONE_MARGIN_DB / 20) * abs(stray):
        raise BenchError(f"the port holds no clear {frequency / 1e6:g} MHz tone ({abs(port_tone) * 1e3:.3g} mV "
                         f"against {abs(stray) * 1e3:.3g} mV at {other / 1e6:g} MHz)")
    tone_i = spectrum.tone(time, output_i, IF, start, RECORD)
    tone_q = spectrum.tone(time, output_q, IF, start, RECORD)
    return Run(port_tone, tone_i.amplitude, tone_q.amplitude, tone_i.dc, tone_q.dc)


# COMBINATION

def combination(i, q, sign=BASEBAND_SIGN):
    """z = I - j s Q, which holds the wanted tone and cancels the image for the right sign s."""
    return i - 1j * sign * q


def quadrature_sign(i, q, margin_db=SIGN_MARGIN_DB):
    """Sign s of the combination that holds the 900 MHz tone, +1 when Q leads I at the IF."""
    leading, lagging = abs(combination(i, q, 1)), abs(combination(i, q, -1))
    larger, smaller = max(leading, lagging), min(leading, lagging)
    if not larger > 10 ** (margin_db / 20) * smaller:
        raise BenchError(f"the combinations I -/+ jQ at 900 MHz ({leading:.3g} V and {lagging:.3g} V) are less "
                         f"than {margin_db:g} dB apart, too close to fix the sign")
    return 1 if leading > lagging else -1


def image_rejection_db(wanted, image):
    if abs(image) == 0:
        raise BenchError("the image combination is exactly zero")
    return 20 * math.log10(abs(wanted) / abs(image))


def gain_imbalance_db(i, q):
    """Q over I, in dB."""
    return db20(q) - db20(i)


def phase_error_deg(i, q, sign):
    """Angle of Q from exact quadrature with I, positive when Q is ahead of it at the IF.

    A bench Q LO late by d gives +d in an ideal mixer, because the IF phase is the RF
    phase less the LO phase at 900 MHz.
    """
    return math.degrees(np.angle(q / (1j * sign * i)))


def predicted_rejection_db(imbalance_db, error_deg):
    """IRR of gain ratio a and phase error t alone, (1 + 2a cos t + a^2) / (1 - 2a cos t + a^2)."""
    ratio = 10 ** (imbalance_db / 20)
    turn = 4 * ratio * math.sin(math.radians(error_deg) / 2) ** 2
    residue = (1 - ratio) ** 2 + turn
    if residue == 0:
        return math.inf
    return 10 * math.log10(((1 + ratio) ** 2 - turn) / residue)


def settling_db(pairs, reference):
    """Largest change of the IF tones between each run and its record before, in dB of reference.

    An offset that moves by v between the two records is a ramp, which leaves v / pi at the IF
    in each of them, so a moving dc counts as well as a moving phasor.
    """
    changes = []
    for now, before in pairs:
        changes += [abs(now.i - before.i), abs(now.q - before.q),
                    abs(now.dc_i - before.dc_i) / math.pi, abs(now.dc_q - before.dc_q) / math.pi]
    if max(changes) == 0:
        return -math.inf
    return 20 * math.log10(max(changes) / reference)


# FIGURES

class Figures(NamedTuple):
    sign: int
    image_rejection_db: float
    gain_imbalance_db: float
    phase_error_deg: float


def figures(wanted, image):
    """Rejection in the baseband's combination, imbalance and phase error against the quadrature found.

    Q leads I at the IF when the RF is above the LO, because the Q LO lags. Outputs with
    Q lagging put the 900 MHz tone in I + jQ, so the rejection reads negative.
    """
    sign = quadrature_sign(wanted.i, wanted.q)
    rejection = image_rejection_db(combination(wanted.i, wanted.q), combination(image.i, image.q))
    return Figures(sign, rejection, gain_imbalance_db(wanted.i, wanted.q), phase_error_deg(wanted.i, wanted.q, sign))


def report(path):
    wanted_record = read_run(path, "image_900")
    image_record = read_run(path, "image_810")
    wanted = measure(wanted_record, WANTED, IMAGE)
    image = measure(image_record, IMAGE, WANTED)
    result = figures(wanted, image)

    if result.sign == BASEBAND_SIGN:
        print("sign: the 900 MHz tone is in I - jQ, Q leads I")
    else:
        print("sign: the 900 MHz tone is in I + jQ, Q lags I, so the baseband's I - jQ takes the image")
    for name, run in (("900 MHz", wanted), ("810 MHz", image)):
        print(f"{name}: gain I {db20(run.i) - db20(run.port):.3f} dB, gain Q {db20(run.q) - db20(run.port):.3f} dB "
              f"against the port's tone of {abs(run.port) * 1e3:.4f} mV")

    # SETTLING
    # The IF must repeat over the record before to well under the residue of a 40 dB rejection.
    earlier = START - RECORD
    wanted_before = measure(wanted_record, WANTED, IMAGE, earlier)
    image_before = measure(image_record, IMAGE, WANTED, earlier)
    for name, run, previous in (("900 MHz", wanted, wanted_before), ("810 MHz", image, image_before)):
        print(f"{name}: IF dc I {run.dc_i * 1e3:.3f} mV, Q {run.dc_q * 1e3:.3f} mV, moved "
              f"{(run.dc_i - previous.dc_i) * 1e6:+.1f} uV and {(run.dc_q - previous.dc_q) * 1e6:+.1f} uV "
              f"since the record before")
    for name, found in (("over the record", result), ("over the record before", figures(wanted_before, image_before))):
        print(f"{name}: image rejection {found.image_rejection_db:.2f} dB, gain imbalance "
              f"{found.gain_imbalance_db:.4f} dB, Q {found.phase_error_deg:+.4f} deg from quadrature")
    path_amplitude = abs(combination(wanted.i, wanted.q, result.sign)) / 2
    change = settling_db(((wanted, wanted_before), (image, image_before)), path_amplitude)
    print(f"largest change of the IF since the record before: {change:.1f} dB of the path's tone")
    if change > SETTLED_DB:
        raise BenchError(f"the IF still moves by {change:.1f} dB of the path's tone between the last two records, "
                         f"above {SETTLED_DB:g} dB, so the outputs have not settled")
    print(f"from the imbalance alone: image rejection "
          f"{predicted_rejection_db(result.gain_imbalance_db, result.phase_error_deg):.2f} dB")

    emit("image_rejection_db", result.image_rejection_db)
    emit("gain_imbalance_db", result.gain_imbalance_db)
    emit("phase_error_deg", result.phase_error_deg)


# BENCH QUADRATURE TABLE

BENCH_PARAMETERS = ("q_late_deg", "q_scale")
FIGURES = ("image_rejection_db", "gain_imbalance_db", "phase_error_deg")


def last_parameters(deck):
    """Values of the bench's quadrature parameters in a run's deck, the last definition of each as in ngspice."""
    found = {}
    with open(deck) as handle:
        for line in handle:
            text = line.strip().lower()
            if not text.startswith(".param"):
                continue
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", text):
                if name in BENCH_PARAMETERS:
                    found[name] = float(value)
    missing = [name for name in BENCH_PARAMETERS if name not in found]
    if missing:
        raise BenchError(f"{deck} defines no {', '.join(missing)}")
    return found


def printed_figures(log):
    with open(log) as handle:
        found = records.printed(handle.read())
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"{log} prints no {', '.join(missing)}")
    return found


def table(outputs):
    """One line a run of the image bench found under the signoff sim output folders."""
    rows = []
    for output in outputs:
        runs = sorted(glob.glob(os.path.join(output, "spec", "image", "*", "run.sp")))
        if not runs:
            raise BenchError(f"{output} holds no run of the image bench")
        for deck in runs:
            run = os.path.dirname(deck)
            parameters = last_parameters(deck)
            found = printed_figures(os.path.join(run, "post.log"))
            rows.append((parameters["q_late_deg"], parameters["q_scale"], found))

    print(f"{'Q late (deg)':>12} {'Q scale (dB)':>12} {'from bench error':>16} "
          f"{'image_rejection_db':>18} {'gain_imbalance_db':>17} {'phase_error_deg':>15}")
    for late, scale, found in sorted(rows, key=lambda row: (row[1] != 1, row[0], row[1])):
        naive = predicted_rejection_db(20 * math.log10(scale), late)
        print(f"{late:12.2f} {20 * math.log10(scale):12.3f} {naive:16.2f} {found['image_rejection_db']:18.2f} "
              f"{found['gain_imbalance_db']:17.4f} {found['phase_error_deg']:15.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "table" and len(argv) > 1:
            table(argv[1:])
        elif not argv:
            report(folder())
        else:
            print("usage: python -m kettlemixer.image [table OUTPUT...]", file=sys.stderr)
            return 2
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
