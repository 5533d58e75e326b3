"""Datasheet plot of the image bench of the quadrature mixer from one run's records."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kettlemixer import image, spectrum  # noqa: E402

POINTS = 4096
SPAN = 22                  # bins of 45 MHz each side of zero


def complex_spectrum(record, sign=image.BASEBAND_SIGN, start=image.START):
    """Magnitude of x = I - j s Q at each multiple of 45 MHz, z / 2 at +45 MHz."""
    time, _, output_i, output_q = record
    _, samples_i = spectrum.resample(time, output_i, start, image.RECORD, POINTS)
    _, samples_q = spectrum.resample(time, output_q, start, image.RECORD, POINTS)
    signal = samples_i - 1j * sign * samples_q
    bins = np.fft.fft(signal) / POINTS
    order = np.arange(-SPAN, SPAN + 1)
    return order * image.IF, np.abs(bins[order])


def save(path, output):
    wanted_record = image.read_run(path, "image_900")
    image_record = image.read_run(path, "image_810")
    wanted = image.measure(wanted_record, image.WANTED, image.IMAGE)
    result = image.figures(wanted, image.measure(image_record, image.IMAGE, image.WANTED))

    figure, (waves, lines) = plt.subplots(2, 1, figsize=(5.5, 5.6), dpi=100)

    # OUTPUTS OVER THE RECORD
    for record, label, style in ((wanted_record, "900 MHz", "-"), (image_record, "810 MHz", ":")):
        time, _, output_i, output_q = record
        window = (time >= image.START) & (time <= image.START + image.RECORD)
        waves.plot(time[window] * 1e9, output_i[window] * 1e3, style, color="C0", linewidth=0.8, label=f"I, {label}")
        waves.plot(time[window] * 1e9, output_q[window] * 1e3, style, color="C1", linewidth=0.8, label=f"Q, {label}")
    waves.set_xlabel("time (ns)")
    waves.set_ylabel("differential IF (mV)")
    top = np.max(np.abs(waves.get_ylim()))
    waves.set_ylim(-top, 1.6 * top)
    waves.grid(True, alpha=0.3)
    waves.legend(fontsize=7, ncol=2, loc="upper center")

    # SPECTRUM OF THE COMBINATION
    floor = -140
    for record, label, colour, shift in ((wanted_record, "900 MHz tone", "C2", -4), (image_record, "810 MHz tone", "C3", 4)):
        frequency, amplitude = complex_spectrum(record)
        level = 20 * np.log10(np.maximum(amplitude, 10 ** (floor / 20)))
        lines.vlines(frequency / 1e6 + shift, floor, level, color=colour, linewidth=1.2, label=label)
    lines.set_xlabel("frequency of I - jQ (MHz)")
    lines.set_ylabel("complex amplitude (dBV)")
    lines.set_ylim(floor, 0)
    lines.grid(True, alpha=0.3)
    lines.legend(fontsize=7, title=f"image rejection {result.image_rejection_db:.1f} dB at +45 MHz", title_fontsize=7)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one run of the image bench, e.g. build/signoff/mixer_iq/spec/image/tt")
    parser.add_argument("--out", default=os.path.join("doc", "image.png"))
    args = parser.parse_args(argv)
    try:
        save(args.run, args.out)
    except (image.BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
