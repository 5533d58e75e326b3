"""Figures of the mixer benches from the records their decks leave in SIGNOFF_DIR."""

import math
import os
import sys

import numpy as np

from kettlemixer import compression, intermod, records, sparams, spectrum

RF = 900e6
IF = 45e6
LO = 855e6
RECORD = 1 / IF            # 20 RF, 19 LO and 1 IF cycle
SOURCE = 100.0             # differential port reference, ohm


class BenchError(RuntimeError):
    pass


def emit(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {value}")
    print(f"{name} = {value:.6g}")


def folder():
    path = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(path):
        raise BenchError(f"run folder {path} does not exist")
    return path


def db20(value):
    return 20 * math.log10(abs(value))


# CONVERSION

FIRST_SETTLE = 240e-9      # LO on, lowest level
STEP_SETTLE = 60e-9        # after each level step
LEVELS = 5


def gain_db(time, port, output, start):
    """Conversion gain from the RF tone at the port to the IF tone, over one record."""
    rf = spectrum.tone(time, port, RF, start, RECORD).amplitude
    if_tone = spectrum.tone(time, output, IF, start, RECORD).amplitude
    return db20(if_tone) - db20(rf)


def available_dbm(time, envelope, start, period):
    """Available power of a tone whose open-circuit amplitude a side must stay steady over a record."""
    window = (time >= start) & (time <= start + period)
    amplitude = envelope[window]
    if amplitude.size == 0 or np.ptp(amplitude) > 1e-6 * np.max(amplitude):
        raise BenchError(f"the RF level is not steady over the record at {start * 1e9:.1f} ns")
    return 10 * math.log10((2 * amplitude[0]) ** 2 / (8 * SOURCE) / 1e-3)


def level_records(time, envelope):
    """Start and available power (dBm) of the record of each level in the conversion run."""
    found = []
    for index in range(LEVELS):
        start = FIRST_SETTLE + index * (STEP_SETTLE + RECORD) + STEP_SETTLE
        found.append((start, available_dbm(time, envelope, start, RECORD)))
    return found


def level_gains(path, name):
    """Available power and gain of each level of a run of the conversion bench's stimulus."""
    data = records.read_wrdata(os.path.join(path, name))
    time, port, output, envelope = records.require(data, "time", "rf", "ifd", "level")
    levels, gains = [], []
    for start, level in level_records(time, envelope):
        levels.append(level)
        gains.append(gain_db(time, port, output, start))
    return levels, gains


GAIN_START = 40e-9         # LO on before the gain bench's record


def gain(path):
    """Conversion gain at -40 dBm from the one record of the gain bench."""
    data = records.read_wrdata(os.path.join(path, "gain"))
    emit("cg_db", gain_db(*records.require(data, "time", "rf", "ifd"), GAIN_START))


def compression_figures(levels, gains, suffix="", label=""):
    """Prints each level's gain, then the small-signal gain and P1dB under the given suffix."""
    for level, gain in zip(levels, gains):
        print(f"{label}level {level:.2f} dBm: gain {gain:.3f} dB")
    point = compression.input_p1db(levels, gains)
    emit(f"cg{suffix}_db", point.small_signal_gain)
    if point.is_lower_bound:
        print(f"note: {label}the gain falls less than 1 dB up to {point.value:g} dBm, "
              f"so p1db{suffix}_dbm is a lower bound")
    emit(f"p1db{suffix}_dbm", point.value)


def conversion(path):
    compression_figures(*level_gains(path, "conversion"))


def conversion_iq(path):
    """Gain and P1dB of each path, and the smallest quad drain-source voltage at the lowest level."""
    data = records.read_wrdata(os.path.join(path, "conversion_iq"))
    time, port, envelope = records.require(data, "time", "rf", "level")
    starts = level_records(time, envelope)
    levels = [level for _, level in starts]
    for path_name in ("i", "q"):
        [output] = records.require(data, f"if{path_name}")
        gains = [gain_db(time, port, output, start) for start, _ in starts]
        compression_figures(levels, gains, f"_{path_name}", f"path {path_name.upper()}, ")

    # One LO cycle at the end of the lowest level's record
    start, _ = starts[0]
    window = (time >= start + RECORD - 1 / LO) & (time <= start + RECORD)
    names = [name for name in data if name.startswith("vds_")]
    if len(names) != 8:
        raise BenchError(f"expected eight quad drain-source records, found {names}")
    smallest = min(float(np.min(data[name][window])) for name in names)
    emit("vds_min_mv", 1000 * smallest)


# S11

def s11(path):
    data = records.read_wrdata(os.path.join(path, "s11_ac"))
    frequency, port, source = records.require(data, "frequency", "port", "source")
    drive = sparams.at_frequency(frequency.real, source, RF)
    reflection = sparams.reflection_at(frequency.real, port, drive, RF, SOURCE)
    print(f"zin at 900 MHz: {reflection.zin.real:.2f} {reflection.zin.imag:+.2f}j ohm differential")
    emit("s11_db", reflection.s11_db)


# STARTUP

AFTER_DONE = 60e-9         # settling after the mute is released
AFTER_RELEASE = 50e-9      # into the synchroniser cycles, before the first trial


def rising(time, values, threshold, after):
    """Times at which values cross threshold upwards, later than after."""
    above = values > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    crossings = []
    for index in edges:
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if moment > after:
            crossings.append(moment)
    return crossings


TRANSIENT_OP = "Transient op started"


def balance_converged(path):
    """Require the log of the balance operating point, solved without falling back to a transient op."""
    try:
        with open(os.path.join(path, "balance.log")) as handle:
            log = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read the log of the balance operating point ({error.strerror})") from None
    if TRANSIENT_OP in log:
        raise BenchError("the balance operating point only converged as a transient op")
    errors = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"the balance operating point ran into errors: {errors[0]}")


def search(data):
    """Release of rst_n, rise of done and the clock edges after the release; prints the cycles."""
    time, clock, reset, ready = records.require(data, "time", "clk", "rst", "ready")
    threshold = 0.5 * float(np.max(clock))
    if threshold <= 0:
        raise BenchError("the clock never rose")

    # The reset input starts high for 0.5 ns before it is asserted.
    releases = rising(time, reset, threshold, 1e-9)
    if not releases:
        raise BenchError("rst_n was never released")
    release = releases[0]
    finished = rising(time, ready, threshold, release)
    if not finished:
        raise BenchError("done never rose after the release of rst_n")
    done = finished[0]
    edges = rising(time, clock, threshold, release)
    print(f"release at {release * 1e9:.2f} ns, done at {done * 1e9:.2f} ns")
    emit("cycles", len([edge for edge in edges if edge <= done]))

    # The search holds code 32 with the mute on until its first trial, four edges after
    # the release, so the muted record sits in that stretch.
    if len(edges) < 4 or release + AFTER_RELEASE + RECORD >= edges[3]:
        raise BenchError("the muted record does not end before the first trial of the search")
    return release, done


def trimmed(time, port, output, release, done, suffix="", label="the muted IF record"):
    """Offsets before and after the search, gain after it, and the mute's depth, of one IF output."""
    muted_if = spectrum.tone(time, output, IF, release + AFTER_RELEASE, RECORD)
    after_if = spectrum.tone(time, output, IF, done + AFTER_DONE, RECORD)
    emit(f"offset_before{suffix}_mv", 1e3 * muted_if.dc)
    emit(f"offset_after{suffix}_mv", 1e3 * after_if.dc)
    emit(f"gain{suffix}_db", gain_db(time, port, output, done + AFTER_DONE))
    if abs(muted_if.amplitude) == 0:
        raise BenchError(f"{label} holds no 45 MHz tone at all")
    emit(f"mute{suffix}_db", db20(after_if.amplitude) - db20(muted_if.amplitude))


def startup(path):
    balance_converged(path)
    data = records.read_wrdata(os.path.join(path, "startup"))
    release, done = search(data)
    time, port, output = records.require(data, "time", "rf", "ifd")
    trimmed(time, port, output, release, done)


def startup_iq(path):
    balance_converged(path)
    data = records.read_wrdata(os.path.join(path, "startup_iq"))
    release, done = search(data)
    time, port, in_phase, quadrature = records.require(data, "time", "rf", "ifi", "ifq")
    trimmed(time, port, in_phase, release, done, "_i", "the muted record of the I path")
    trimmed(time, port, quadrature, release, done, "_q", "the muted record of the Q path")


# TWO TONES

TWO_TONE_STARTS = (240e-9, 500e-9)


def two_tone_results(path, starts, tones=intermod.TONES, record=intermod.RECORD, prefix=""):
    """Intermodulation at each level of a two-tone run, checked against its single-tone floor."""
    two = records.read_wrdata(os.path.join(path, prefix + "two_tone"))
    single = records.read_wrdata(os.path.join(path, prefix + "single_tone"))
    two_time, two_if, envelope = records.require(two, "time", "ifd", "level")
    single_time, single_if, single_envelope = records.require(single, "time", "ifd", "level")

    results = []
    for start in starts:
        level = available_dbm(two_time, envelope, start, record)
        if abs(available_dbm(single_time, single_envelope, start, record) - level) > 0.01:
            raise BenchError(f"the single-tone run is not at the two-tone level at {start * 1e9:.1f} ns")
        result = intermod.measure((two_time, two_if), (single_time, single_if), start, level, tones, record)
        print(f"{prefix.replace('_', ' ')}two-tone at {level:.2f} dBm a tone: fundamental {result.fundamental_db:.2f} dBV, "
              f"IM3 {result.im3_db:.2f} dBV, single-tone floor {result.floor_db:.2f} dBV")
        if not result.above_floor:
            raise BenchError(f"at {level:.2f} dBm the IM3 stands only {result.im3_db - result.floor_db:.1f} dB "
                             f"above the single-tone floor, under {intermod.FLOOR_MARGIN:g} dB")
        results.append(result)
    return results


def two_tone(path):
    results = two_tone_results(path, TWO_TONE_STARTS)
    for index, result in enumerate(results, start=1):
        emit(f"iip3_dbm_{index}", result.iip3_dbm)
    emit("im3_slope", intermod.im3_slope(*results))
    emit("iip3_dbm", min(result.iip3_dbm for result in results))


BENCHES = {"conversion": conversion, "conversion_iq": conversion_iq, "gain": gain, "s11": s11, "startup": startup, "startup_iq": startup_iq, "two_tone": two_tone}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m kettlemixer.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](folder())
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
