#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402
from results_table import CORNERS, corner_of  # noqa: E402


def spectrum_plot(held, out, title, scale):
    record = spectrum.check_record([value * scale for value in spectrum.read_record(held)], 64, 31)
    levels = spectrum.amplitudes(record)
    signal = levels[31]
    decibels = 20 * np.log10(np.maximum(levels, 1e-12) / signal)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(np.arange(1, 33), -140, decibels[1:], color="tab:blue")
    axes.axhline(-60, color="tab:red", linestyle="--", linewidth=1, label="-60 dBc")
    axes.set_xlabel("bin (fs / 64)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-120, 5)
    axes.set_title(title, fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def offset_plot(values, out, title):
    raw = {corner: [] for corner in CORNERS}
    trimmed = {corner: [] for corner in CORNERS}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = corner_of(record["where"])
            if record["row"] == "offset_before_trim":
                raw[corner].append(float(record["value"]))
            elif record["row"] == "offset":
                trimmed[corner].append(float(record["value"]))
    if not any(trimmed.values()):
        raise SystemExit(f"plots: no calibration figures in {values}")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        axes.scatter([index - 0.1] * len(raw[corner]), raw[corner], marker="o", color="tab:gray",
                     label="before trim" if index == 0 else None)
        axes.scatter([index + 0.1] * len(trimmed[corner]), trimmed[corner], marker="s", color="tab:blue",
                     label="after calibration" if index == 0 else None)
    axes.axhspan(-1.5, 1.5, color="tab:green", alpha=0.1, label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("offset, mV")
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/muxsampler")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--scale", type=float, default=1e-9, help="volts per unit of the held records")
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)

    # Draw the spectrum at the typical corner and the offsets of every sample
    held = run / "spec" / "sfdr" / "tt" / "held.txt"
    print(f"plots: spectrum from {held}")
    spectrum_plot(held, out / "spectrum_tt.png", "Held samples, 31/64 fs, 0.6 Vpp, tt, schematic", args.scale)
    values = run / "spec" / "values.csv"
    print(f"plots: offsets from {values}")
    offset_plot(values, out / "offset.png", "Offset with mismatch, 6 samples a corner, schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
