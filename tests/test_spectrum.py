# Spectrum measurement tests

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spectrum"
POINTS = 64
SIGNAL_BIN = 31


def tone(points=POINTS, cycles=SIGNAL_BIN, amplitude=0.3, offset=0.6, harmonics=()):
    n = np.arange(points)
    phase = 2.0 * np.pi * cycles * n / points + 0.3
    record = offset + amplitude * np.sin(phase)
    for order, level in harmonics:
        record = record + level * np.sin(order * phase + 0.7)
    return record


# Fold harmonics of 31/64 fs
def test_second_harmonic_lands_in_bin_2():
    assert spectrum.harmonic_bin(SIGNAL_BIN, 2, POINTS) == 2
    spectrum_bins = spectrum.amplitudes(tone(harmonics=[(2, 1e-3)]))
    spurs = spectrum_bins.copy()
    spurs[[0, SIGNAL_BIN]] = 0
    assert int(np.argmax(spurs)) == 2
    assert spectrum_bins[2] == pytest.approx(1e-3, rel=1e-6)


def test_third_harmonic_lands_in_bin_29():
    assert spectrum.harmonic_bin(SIGNAL_BIN, 3, POINTS) == 29
    value, signal, spur_bin = spectrum.sfdr(tone(harmonics=[(3, 3e-4)]), POINTS, SIGNAL_BIN)
    assert spur_bin == 29
    assert signal == pytest.approx(0.3, rel=1e-6)
    assert value == pytest.approx(20 * math.log10(0.3 / 3e-4), abs=1e-6)


# Report the larger of two spurs, in either order
@pytest.mark.parametrize("second, third", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_larger_spur_wins(second, third):
    value, _, spur_bin = spectrum.sfdr(tone(harmonics=[(2, second), (3, third)]), POINTS, SIGNAL_BIN)
    larger = max(second, third)
    assert spur_bin == (2 if second > third else 29)
    assert value == pytest.approx(20 * math.log10(0.3 / larger), abs=1e-6)


def test_amplitude_scale_is_peak():
    # A factor of 2 in the scale moves the level by 6 dB
    assert spectrum.bin_level(tone(amplitude=0.05, cycles=7), POINTS, 7) == pytest.approx(0.05, rel=1e-9)


def test_sign_of_sfdr():
    value, _, _ = spectrum.sfdr(tone(harmonics=[(2, 0.03)]), POINTS, SIGNAL_BIN)
    assert value == pytest.approx(20.0, abs=1e-6)


# Refuse records that cannot give a figure
def test_incoherent_tone_fails():
    with pytest.raises(spectrum.RecordError, match="coherent"):
        spectrum.sfdr(tone(cycles=31.2), POINTS, SIGNAL_BIN)


def test_slightly_incoherent_tone_fails():
    with pytest.raises(spectrum.RecordError, match="coherent"):
        spectrum.sfdr(tone(cycles=31.02), POINTS, SIGNAL_BIN)


def test_tone_a_ten_thousandth_of_a_bin_off_fails():
    # Its leakage into bin 30 sits near -78 dBc, inside the range that the sfdr row judges
    with pytest.raises(spectrum.RecordError, match="beside the tone"):
        spectrum.sfdr(tone(cycles=31.0001), POINTS, SIGNAL_BIN)


def test_coherent_tone_with_a_spur_beside_it_fails():
    record = tone() + 1e-4 * np.sin(2.0 * np.pi * 30 * np.arange(POINTS) / POINTS)
    with pytest.raises(spectrum.RecordError, match="bin 30"):
        spectrum.sfdr(record, POINTS, SIGNAL_BIN)


def test_wrong_bin_fails():
    with pytest.raises(spectrum.RecordError, match="coprime"):
        spectrum.sfdr(tone(cycles=30), POINTS, 30)


def test_wrong_length_fails():
    with pytest.raises(spectrum.RecordError, match="power of 2"):
        spectrum.sfdr(tone(points=60), 60, SIGNAL_BIN)


def test_truncated_record_fails():
    with pytest.raises(spectrum.RecordError, match="63 samples"):
        spectrum.sfdr(tone()[:-1], POINTS, SIGNAL_BIN)


def test_empty_record_fails():
    with pytest.raises(spectrum.RecordError, match="empty"):
        spectrum.sfdr([], POINTS, SIGNAL_BIN)


def test_nan_fails():
    record = tone()
    record[5] = np.nan
    with pytest.raises(spectrum.RecordError, match="not a number"):
        spectrum.bin_level(record, POINTS, 7)


# Run the command line on files
def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "spectrum.py"), *arguments],
                          capture_output=True, text=True)


def test_cli_prints_sfdr(tmp_path):
    record = tmp_path / "held.txt"
    record.write_text("\n".join(f"{value:.9f}" for value in tone(harmonics=[(2, 3e-4)])) + "\n")
    result = run_cli("sfdr", str(record), "--points", "64", "--bin", "31")
    assert result.returncode == 0, result.stderr
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figure["sfdr_db"]) == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("ratio, expected", [("level", -20 * math.log10(0.05 / 5e-4)),
                                             ("rejection", 20 * math.log10(0.05 / 5e-4))])
def test_cli_bin_level(tmp_path, ratio, expected):
    record = tmp_path / "held.txt"
    values = tone(amplitude=5e-4, cycles=7) + tone(amplitude=2e-3, cycles=31) - 1.2
    record.write_text("\n".join(f"{value:.9f}" for value in values) + "\n")
    result = run_cli("bin", str(record), "--points", "64", "--bin", "7", "--reference", "0.05",
                     "--ratio", ratio, "--name", "figure_db")
    assert result.returncode == 0, result.stderr
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figure["figure_db"]) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("case, reason", [
    ("truncated.txt", "63 samples"),
    ("garbled.txt", "garbled.txt:41: cannot read"),
    ("empty.txt", "empty record"),
    ("missing.txt", "No such file"),
])
def test_cli_refuses_bad_records(case, reason):
    result = run_cli("sfdr", str(CASES / case), "--points", "64", "--bin", "31")
    assert result.returncode != 0
    assert "sfdr_db" not in result.stdout
    assert reason in result.stderr


def test_garbled_case_fails_on_its_bad_line_alone(tmp_path):
    # The same record with the bad line mended gives a figure, so the refusal above is that line's
    lines = (CASES / "garbled.txt").read_text().splitlines()
    assert len(lines) == POINTS
    lines[40] = f"{0.6 + 0.3 * math.sin(2.0 * math.pi * 31 * 40 / POINTS):.6f}"
    mended = tmp_path / "mended.txt"
    mended.write_text("\n".join(lines) + "\n")
    result = run_cli("sfdr", str(mended), "--points", "64", "--bin", "31")
    assert result.returncode == 0, result.stderr
    assert "sfdr_db = " in result.stdout


# Withhold SFDR while the core is simulated from its schematic
def test_schematic_core_is_found(tmp_path):
    netlist = tmp_path / "netlist"
    netlist.mkdir()
    (netlist / "amp.spice").write_text("* amplifier\n.subckt amp a b\n\n* load\nR1 a b 1k ; 1 kOhm\n.ends amp\n")
    cells = "* The cells of bench sfdr\n.subckt amp a b\nR1 a b 1k\n.ends amp\n"
    assert spectrum.schematic_cells(cells, ["amp"], netlist) == ["amp"]
    extracted = "* The cells of bench sfdr\n.subckt amp a b\nR1 a n1 1k\nC1 n1 b 2f\n.ends amp\n"
    assert spectrum.schematic_cells(extracted, ["amp"], netlist) == []


def test_cli_withholds_schematic_sfdr(tmp_path):
    record = tmp_path / "held.txt"
    record.write_text("\n".join(f"{value:.9f}" for value in tone(harmonics=[(2, 3e-4)])) + "\n")
    stripped = [line.split(";")[0] for line in (ROOT / "netlist" / "sampcap.spice").read_text().splitlines()]
    (tmp_path / "cells.spice").write_text("\n".join(line for line in stripped if not line.startswith("*")))
    result = run_cli("sfdr", str(record), "--points", "64", "--bin", "31", "--extracted", "sampcap")
    assert result.returncode == 0, result.stderr
    assert "sfdr_db =" not in result.stdout
    assert "sfdr_schematic_db = 60.000" in result.stdout


def test_cli_scales_a_record_in_microvolts(tmp_path):
    record = tmp_path / "held.txt"
    values = (tone(amplitude=3e-7, cycles=7, offset=0.0)) * 1e6
    record.write_text("\n".join(f"{value:.6g}" for value in values) + "\n")
    result = run_cli("bin", str(record), "--points", "64", "--bin", "7", "--scale", "1e-6", "--reference", "0.3",
                     "--ratio", "level", "--name", "crosstalk_dbc")
    assert result.returncode == 0, result.stderr
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figure["crosstalk_dbc"]) == pytest.approx(-120.0, abs=0.01)
    assert float(figure["crosstalk_level_v"]) == pytest.approx(3e-7, rel=1e-4)


# Two bin figures of one bench must not share a name
def test_cli_names_the_level_after_the_figure(tmp_path):
    record = tmp_path / "floor.txt"
    record.write_text("\n".join(f"{value:.9f}" for value in tone(amplitude=2e-3, cycles=7, offset=0.0)) + "\n")
    result = run_cli("bin", str(record), "--points", "64", "--bin", "7", "--reference", "0.3",
                     "--name", "floor_dbc")
    assert result.returncode == 0, result.stderr
    figure = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figure) == {"floor_level_v", "floor_dbc"}
    assert float(figure["floor_level_v"]) == pytest.approx(2e-3, rel=1e-6)
