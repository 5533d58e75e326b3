"""Model bench: fits the Verilog-A model on the extracted core through its pins, then runs it."""

import math
import os
import sys
from pathlib import Path

from kettlemixer import compression, decks, intermod, loop, records, spectrum
from kettlemixer.post import GAIN_START, BenchError, emit, gain_db, level_gains, two_tone_results

BENCHES = decks.ROOT / "benches" / "model"
RF = 900e6
IF = 45e6
RECORD = 1 / IF
SOURCE = 100.0                     # differential port, ohm
TRANSCONDUCTANCE_START = 20e-9

# Transistor two-tone of the fit, and the model's two-tone
FIT_TONES = (900e6, 915e6)
FIT_RECORD = 1 / 15e6
FIT_STARTS = (30e-9, 30e-9 + FIT_RECORD + 20e-9)
MODEL_STARTS = (240e-9, 500e-9)
SLOPE_TOLERANCE = 0.5
COMPRESSION_MARGIN = 15.0          # dB from the highest two-tone level to P1dB


def port_amplitude(level_dbm):
    """Differential amplitude at the terminals of a matched port for an available power."""
    return math.sqrt(8 * SOURCE * 1e-3 * 10 ** (level_dbm / 10)) / 2


def transconductance(path):
    """IF current into the held pins per volt at the port, both at their tones."""
    data = records.read_wrdata(os.path.join(path, "transconductance"))
    time, port, current = records.require(data, "time", "rf", "current")
    port_tone = spectrum.tone(time, port, RF, TRANSCONDUCTANCE_START, RECORD).amplitude
    current_tone = spectrum.tone(time, current, IF, TRANSCONDUCTANCE_START, RECORD).amplitude
    if abs(port_tone) == 0:
        raise BenchError("no RF tone at the port of the transconductance run")
    return abs(current_tone) / abs(port_tone)


def third_order(result, impedance, tones):
    """Coefficient c3 of i = gc (v - c3 v^3) that gives the measured IM3 through the IF impedance.

    The fundamentals and products sit at different IF frequencies, so the ratio of the
    impedances there is taken out before the textbook IM3 = 3/4 c3 A^3.
    """
    fundamentals, products = intermod.if_frequencies(tones)
    fundamental = min(abs(impedance(frequency)) for frequency in fundamentals)
    product = max(abs(impedance(frequency)) for frequency in products)
    ratio = 10 ** ((result.fundamental_db - result.im3_db) / 20)
    amplitude = port_amplitude(result.level_dbm)
    return 4 / 3 * fundamental / (ratio * amplitude ** 2 * product)


def model_gain(path):
    """Gain at -40 dBm and P1dB of the model over the conversion bench's five levels."""
    levels, gains = level_gains(path, "model_conversion")
    return gains[0], compression.input_p1db(levels, gains)


def main():
    folder = Path(decks.environment("SIGNOFF_DIR"))
    includes = [decks.environment("SIGNOFF_HEADER"), decks.environment("SIGNOFF_NETLIST")]
    vdd = float(decks.environment("SIGNOFF_VDD"))

    # TRANSISTOR RUNS ON THE CORE'S PINS
    for deck in (BENCHES / "transconductance.sp", BENCHES / "intermod.sp", decks.ROOT / "benches" / "gain.sp"):
        decks.run(decks.compose(deck, folder, includes))
    decks.run(decks.compose(decks.ROOT / "benches" / "loop.sp", folder, includes))

    gc = transconductance(folder)
    found = loop.parameters(folder)
    fit = two_tone_results(folder, FIT_STARTS, FIT_TONES, FIT_RECORD)
    fit_slope = intermod.im3_slope(*fit)
    print(f"transistor two-tone at 900 and 915 MHz: IIP3 {fit[0].iip3_dbm:.2f} and {fit[1].iip3_dbm:.2f} dBm, "
          f"IM3 slope {fit_slope:.3f}")
    if abs(fit_slope - 3) > SLOPE_TOLERANCE:
        raise BenchError(f"the transistor IM3 slope is {fit_slope:.3f}, not 3 within {SLOPE_TOLERANCE:g}")
    c3 = max(third_order(result, found.load_impedance, FIT_TONES) for result in fit)

    fresh = records.read_wrdata(folder / "gain")
    transistor_gain = gain_db(*records.require(fresh, "time", "rf", "ifd"), GAIN_START)

    # MODEL CARD
    parameters = {
        "gc": gc,
        "c3": c3,
        "mute_db": found.mute_db,
        "r_if": found.r_if,
        "c_if": found.c_if,
        "v_cm": found.v_cm,
        "i_offset": found.offset / abs(found.load_impedance(0)),
        "ripple": found.ripple,
    }
    for key, value in parameters.items():
        print(f"model parameter {key}: {value:.6g}")
    (folder / "mixer_fit.card").write_text(decks.card("mixer_fit", parameters))

    # MODEL RUNS
    model_includes = [str(folder / "mixer_fit.card")]
    for name in ("model_conversion", "model_two_tone"):
        decks.run(decks.compose(BENCHES / f"{name}.sp", folder, model_includes, {"vdd": vdd}))
    model_small, model_p1db = model_gain(folder)
    results = two_tone_results(folder, MODEL_STARTS, prefix="model_")
    highest = max(result.level_dbm for result in results + fit)
    if highest > model_p1db.value - COMPRESSION_MARGIN:
        raise BenchError(f"the two-tone level {highest:.2f} dBm is within {COMPRESSION_MARGIN:g} dB "
                         f"of the model's P1dB of {model_p1db.value:.2f} dBm")

    print(f"transistor gain {transistor_gain:.3f} dB, model gain {model_small:.3f} dB, "
          f"model P1dB {model_p1db.value:.2f} dBm")
    emit("gain_error_db", model_small - transistor_gain)
    emit("iip3_dbm", min(result.iip3_dbm for result in results))
    emit("im3_slope", intermod.im3_slope(*results))
    emit("fit_iip3_dbm", min(result.iip3_dbm for result in fit))
    emit("fit_im3_slope", fit_slope)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, decks.DeckError, records.RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
