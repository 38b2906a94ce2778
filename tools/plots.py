#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import csv
import math
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import spectrum  # noqa: E402
from results_table import CORNERS, corner_of  # noqa: E402


def spectrum_plot(held, out, title, scale, points=64, signal_bin=31):
    record = spectrum.check_record([value * scale for value in spectrum.read_record(held)], points, signal_bin)
    levels = spectrum.amplitudes(record)
    signal = levels[signal_bin]
    decibels = 20 * np.log10(np.maximum(levels, 1e-12) / signal)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.vlines(np.arange(1, points // 2 + 1), -140, decibels[1:], color="tab:blue")
    axes.axhline(-60, color="tab:red", linestyle="--", linewidth=1, label="-60 dBc")
    axes.set_xlabel(f"bin (fs / {points})")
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


def sfdr_by_corner(values):
    figures = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "sfdr" and corner_of(record["where"]) == record["where"]:
                figures[record["where"]] = float(record["value"])
    if not figures:
        raise SystemExit(f"plots: no sfdr figures in {values}")
    return figures


def read_params(path):
    params = {}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            params[fields[0]] = [float(value) for value in fields[1:]]
    return params


def ron_plot(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        params = read_params(run / "spec" / "model" / corner / "model.params")
        axes.plot(params["grid_v"], params["r_on"], marker="o", label=corner)
    axes.set_xlabel("input, V")
    axes.set_ylabel("Ron, Ohm")
    axes.set_title("On-resistance of the mux switch in track, extracted bootswitch", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def model_image(work, params):
    return model_bench.compile_model(work, "record_tb", "model/tb/record_tb.sv", params)


def calibration_plot(work, image, out):
    trace = work / "trace.txt"
    subprocess.run(["vvp", "-n", str(image), "+points=8", "+calibrate", "+amplitude=0",
                    f"+record={work / 'calibration.txt'}", f"+trace={trace}"], cwd=ROOT, check=True,
                   capture_output=True)
    rows = np.loadtxt(trace)
    if rows.ndim != 2 or len(rows) < 20:
        raise SystemExit(f"plots: no calibration trace in {trace}")
    cycles = (rows[:, 0] - rows[0, 0]) / 100.0 + 1
    figure, (codes, held) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    codes.step(cycles, rows[:, 1], where="post", color="tab:blue")
    codes.set_ylabel("trim code")
    codes.set_title("Calibration on the model, typical corner, offset of the block benches", fontsize=10)
    held.step(cycles, rows[:, 4] * 1e3, where="post", color="tab:gray")
    strobed = rows[:, 3] > 0.5
    held.scatter(cycles[strobed], rows[strobed, 4] * 1e3, color="tab:red", s=12, label="strobed hold")
    held.axhline(0.0, color="black", linewidth=0.5)
    held.set_ylabel("out - vref, mV")
    held.set_xlabel("clock cycle after reset release")
    held.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def psr_plot(work, image, out):
    bins = [1, 3, 5, 7, 9, 11, 15, 21, 27, 31]
    ripple = 0.05
    frequencies, rejection = [], []
    for signal_bin in bins:
        record = work / f"psr_{signal_bin}.txt"
        frequency = 10e6 * signal_bin / 64
        subprocess.run(["vvp", "-n", str(image), "+points=64", "+amplitude=0", f"+ripple={ripple}",
                        f"+ripple_frequency={frequency}", f"+record={record}"], cwd=ROOT, check=True,
                       capture_output=True)
        level = spectrum.bin_level(spectrum.read_record(record), 64, signal_bin)
        frequencies.append(frequency)
        rejection.append(20 * math.log10(ripple / level))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(np.array(frequencies) / 1e6, rejection, marker="o")
    axes.axhline(36, color="tab:red", linestyle="--", linewidth=1, label="limit, 36 dB")
    axes.set_ylim(30, max(rejection) + 6)
    axes.set_xlim(0, 5)
    axes.set_xlabel("supply ripple frequency, MHz (aliased into the held samples)")
    axes.set_ylabel("rejection, dB")
    axes.set_title("Supply rejection of the held sample on the model, typical corner", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/muxsampler")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--scale", type=float, default=1e-9, help="volts per unit of the held records")
    parser.add_argument("--label", default="extracted core", help="source of the channel's figures")
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run).resolve()
    out = pathlib.Path(args.out)
    values = run / "spec" / "values.csv"

    # Draw the spectra at the typical and the worst corner
    sfdr = sfdr_by_corner(values)
    worst = min(sfdr, key=sfdr.get)
    for corner, name in (("tt", "spectrum_tt.png"), (worst, "spectrum_worst.png")):
        held = run / "spec" / "sfdr" / corner / "held.txt"
        print(f"plots: spectrum at {corner} from {held}")
        spectrum_plot(held, out / name, f"Held samples, 31/64 fs, 0.6 Vpp, {corner}, {args.label}", args.scale)
    print(f"plots: offsets from {values}")
    offset_plot(values, out / "offset.png", f"Offset with mismatch, 6 samples a corner, {args.label}")

    # Draw the switch and the model's curves
    print("plots: Ron from the model bench's block runs")
    ron_plot(run, out / "ron.png")
    held = run / "spec" / "model" / "tt" / "record_1024.txt"
    print(f"plots: model spectrum from {held}")
    spectrum_plot(held, out / "model_spectrum.png", "Held samples on the model, 497/1024 fs, 0.6 Vpp, tt",
                  1.0, 1024, 497)
    work = ROOT / "build" / "plots"
    work.mkdir(parents=True, exist_ok=True)
    image = model_image(work, run / "spec" / "model" / "tt" / "model.params")
    print("plots: calibration sequence on the model")
    calibration_plot(work, image, out / "calibration.png")
    print("plots: supply rejection on the model")
    psr_plot(work, image, out / "psr.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
