"""Datasheet plots from the records of a sign-off run."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kettlemixer import model, post, records, sparams  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def conversion_curves(run):
    curves = {}
    for corner in CORNERS:
        levels, gains = post.level_gains(os.path.join(run, "spec", "conversion", corner), "conversion")
        curves[corner] = (np.array(levels), np.array(gains))
    return curves


def reflection_curves(run):
    curves = {}
    for corner in CORNERS:
        data = records.read_wrdata(os.path.join(run, "spec", "s11", corner, "s11_ac"))
        frequency, port, source = records.require(data, "frequency", "port", "source")
        reflection = sparams.s11(port, source)
        curves[corner] = (frequency.real / 1e6, sparams.s11_db(reflection))
    return curves


def intermod_points(run):
    """Weaker fundamental and stronger IM3 against the level a tone, transistor fit and model, each corner."""
    points = {}
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "model", corner)
        fit = post.two_tone_results(folder, model.FIT_STARTS, model.FIT_TONES, model.FIT_RECORD)
        fitted = post.two_tone_results(folder, model.MODEL_STARTS, prefix="model_")
        points[corner] = (fit, fitted)
    return points


def save_intermod(points, path):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    span = np.array([-45.0, 0.0])
    for index, (corner, (fit, fitted)) in enumerate(points.items()):
        colour = f"C{index}"
        low = fitted[0]
        axis.plot(span, low.fundamental_db + (span - low.level_dbm), "-", color=colour, linewidth=0.8)
        axis.plot(span, low.im3_db + 3 * (span - low.level_dbm), "--", color=colour, linewidth=0.8,
                  label=f"{corner} model, IIP3 {min(r.iip3_dbm for r in fitted):.1f} dBm")
        axis.plot([r.level_dbm for r in fit], [r.im3_db for r in fit], "o", color=colour, markersize=4)
        axis.plot([r.level_dbm for r in fit], [r.fundamental_db for r in fit], "s", color=colour, markersize=4)
    axis.set_ylim(-140, 0)
    axis.set_xlabel("available power a tone (dBm)")
    axis.set_ylabel("IF tone (dBV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, title="lines: model, 900 and 905 MHz; marks: extracted core, 900 and 915 MHz",
              title_fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def calibration_offsets(run):
    """Offsets before and after the search over every draw of every corner and sample, in mV."""
    before, after = [], []
    folder = os.path.join(run, "spec", "calibration")
    samples = sorted(name for name in os.listdir(folder) if name.split("_sample_")[0] in CORNERS)
    if len(samples) != 2 * len(CORNERS):
        raise ValueError(f"{folder} holds {len(samples)} sample runs, not {2 * len(CORNERS)}")
    for sample in samples:
        with open(os.path.join(folder, sample, "draws.csv")) as handle:
            rows = list(csv.DictReader(handle))
        if len(rows) != 200:
            raise ValueError(f"{sample} holds {len(rows)} draws, not 200")
        before += [float(row["before_mv"]) for row in rows]
        after += [float(row["residual_mv"]) for row in rows]
    return np.array(before), np.array(after)


def save_offsets(offsets, path):
    before, after = offsets
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    bins = np.arange(-30, 30.5, 1.0)
    axis.hist(before, bins=bins, alpha=0.6, label=f"before (balance estimate), {before.size} draws")
    axis.hist(after, bins=bins, alpha=0.8, label=f"after the search, worst {np.max(np.abs(after)):.2f} mV")
    for limit in (-8, 8):
        axis.axvline(limit, color="grey", linewidth=0.8)
    axis.set_xlabel("differential IF offset (mV)")
    axis.set_ylabel("draws")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def save(curves, xlabel, ylabel, path, style="-", marker=None):
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner, (x, y) in curves.items():
        axis.plot(x, y, style, label=corner)
    if marker is not None:
        axis.axvline(marker, color="grey", linewidth=0.8)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off output folder, e.g. build/signoff/mixer")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    save(conversion_curves(args.run), "available RF power (dBm)", "conversion gain (dB)",
         os.path.join(args.out, "conversion.png"), style="o-")
    save(reflection_curves(args.run), "frequency (MHz)", "S11 (dB)", os.path.join(args.out, "s11.png"), marker=900)
    save_intermod(intermod_points(args.run), os.path.join(args.out, "intermod.png"))
    save_offsets(calibration_offsets(args.run), os.path.join(args.out, "offsets.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
