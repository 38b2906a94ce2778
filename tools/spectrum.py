#!/usr/bin/env python3
"""Spectrum of held samples"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

# Leakage beside a coherent tone stays far below this, relative to the tone
COHERENCE_LIMIT_DB = -50.0


class RecordError(ValueError):
    pass


def harmonic_bin(signal_bin, harmonic, points):
    folded = (signal_bin * harmonic) % points
    return min(folded, points - folded)


def check_record(samples, points, signal_bin=None):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size == 0:
        raise RecordError("empty record")
    if points < 8 or points & (points - 1):
        raise RecordError(f"{points} points is not a power of 2 of at least 8")
    if record.size != points:
        raise RecordError(f"record has {record.size} samples, expected {points}")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a number")
    if signal_bin is not None:
        if not 0 < signal_bin < points // 2:
            raise RecordError(f"bin {signal_bin} is outside 1 to {points // 2 - 1}")
        if math.gcd(signal_bin, points) != 1:
            raise RecordError(f"bin {signal_bin} and {points} points are not coprime")
    return record


def amplitudes(record):
    """One-sided peak amplitude of each bin, rectangular window."""
    points = record.size
    spectrum = np.abs(np.fft.rfft(record)) * 2.0 / points
    spectrum[0] /= 2.0
    spectrum[-1] /= 2.0
    return spectrum


def bin_level(samples, points, level_bin):
    record = check_record(samples, points)
    if not 0 < level_bin <= points // 2:
        raise RecordError(f"bin {level_bin} is outside 1 to {points // 2}")
    return float(amplitudes(record)[level_bin])


def sfdr(samples, points, signal_bin):
    """SFDR in dB, with the signal amplitude and the largest spur's bin."""
    record = check_record(samples, points, signal_bin)
    spectrum = amplitudes(record)
    signal = spectrum[signal_bin]
    if signal <= 0.0:
        raise RecordError("no tone in the signal bin")

    # Refuse a tone that leaks into its neighbours
    neighbours = max(spectrum[signal_bin - 1], spectrum[signal_bin + 1])
    if neighbours > 0.0 and 20.0 * math.log10(neighbours / signal) > COHERENCE_LIMIT_DB:
        raise RecordError("tone is not coherent with the record")

    spurs = spectrum.copy()
    spurs[0] = 0.0
    spurs[signal_bin] = 0.0
    spur_bin = int(np.argmax(spurs))
    spur = spurs[spur_bin]

    # Refuse leakage taken for a spur: below 50 dB the guard above lets a tone a little off its
    # bin through, and no harmonic below the 30th folds next to the tone.
    if spur > 0.0 and abs(spur_bin - signal_bin) == 1:
        raise RecordError(f"tone is not coherent with the record: the largest spur is in bin {spur_bin}, "
                          "beside the tone")
    if spur <= 0.0:
        return math.inf, float(signal), spur_bin
    return 20.0 * math.log10(signal / spur), float(signal), spur_bin


def netlist_lines(text):
    """Device and subcircuit lines without comments, as sign-off writes them."""
    lines = []
    for line in text.splitlines():
        line = " ".join(line.split(";")[0].split())
        if line and not line.startswith("*"):
            lines.append(line.lower())
    return lines


def schematic_cells(cells_text, names, netlist_dir):
    """Names whose hand-written schematic, not an extraction, is in the run's cells."""
    run_lines = set(netlist_lines(cells_text))
    found = []
    for name in names:
        body = netlist_lines((pathlib.Path(netlist_dir) / f"{name}.spice").read_text())
        if body and all(line in run_lines for line in body):
            found.append(name)
    return found


def read_record(path):
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise RecordError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR and bin levels of held samples")
    parser.add_argument("measure", choices=["sfdr", "bin"])
    parser.add_argument("record", help="file of held samples, one a line (last column is read)")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--bin", type=int, required=True, dest="signal_bin")
    parser.add_argument("--name", default=None, help="figure name to print")
    parser.add_argument("--scale", type=float, default=1.0, help="volts per unit of the record")
    parser.add_argument("--extracted", default="",
                        help="sfdr mode: comma-separated cells that must be extracted; with a schematic "
                             "in the run the figure is printed as NAME_schematic only")
    parser.add_argument("--reference", type=float, default=None,
                        help="bin mode: reference amplitude in V for a figure in dB")
    parser.add_argument("--ratio", choices=["level", "rejection"], default="level",
                        help="bin mode: 20 log10 of level over reference, or of reference over level")
    args = parser.parse_args(argv)

    path = args.record
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)

    try:
        samples = [value * args.scale for value in read_record(path)]
        if args.measure == "sfdr":
            value, signal, spur_bin = sfdr(samples, args.points, args.signal_bin)
            name = args.name or "sfdr_db"
            print(f"signal_v = {signal:.6g}")
            print(f"spur_bin = {spur_bin}")
            required = [cell for cell in args.extracted.split(",") if cell]
            if required:
                cells_file = pathlib.Path(path).parent / "cells.spice"
                schematic = schematic_cells(cells_file.read_text(), required,
                                            pathlib.Path(__file__).resolve().parents[1] / "netlist")
                if schematic:
                    # Withhold the figure: the specification asks for the extracted core
                    print(f"{name.removesuffix('_db')}_schematic_db = {value:.3f}")
                    print(f"spectrum: {', '.join(schematic)} simulated from the schematic, "
                          f"so {name} is not given", file=sys.stderr)
                    return 0
            print(f"{name} = {value:.3f}")
        else:
            level = bin_level(samples, args.points, args.signal_bin)
            stem = (args.name or "bin").removesuffix("_dbc").removesuffix("_db")
            print(f"{stem}_level_v = {level:.6g}")
            if args.reference is not None:
                if level <= 0.0:
                    raise RecordError("bin level is zero")
                decibels = 20.0 * math.log10(level / args.reference)
                if args.ratio == "rejection":
                    decibels = -decibels
                print(f"{args.name or 'level_db'} = {decibels:.3f}")
    except (OSError, RecordError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
