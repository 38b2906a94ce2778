# Real-number model of the channel in Icarus

import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model" / "tt.params"
SOURCES = ["rtl/control.sv", "model/muxsampler.sv", "model/tb/record_tb.sv"]


def build(tmp_path, params):
    image = tmp_path / "record_tb.vvp"
    subprocess.run(["iverilog", "-g2012", f'-Precord_tb.ParamFile="{params}"', "-o", str(image), *SOURCES],
                   cwd=ROOT, check=True)
    return image


def record(image, tmp_path, *args):
    held = tmp_path / "held.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+record={held}", *args], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-2000:])
    return result, held


def test_parameter_file_is_generated():
    lines = PARAMS.read_text().splitlines()
    assert lines[1].startswith("# Written by tools/model_params.py")
    assert lines[2].startswith("# Corner tt:")


def test_typical_record_has_a_clean_tone(tmp_path):
    image = build(tmp_path, PARAMS)
    result, held = record(image, tmp_path, "+points=64", "+bin=31", "+time_shift=5960", "+first_sample=1247")
    assert result.returncode == 0
    value, signal, _ = spectrum.sfdr(spectrum.read_record(held), 64, 31)
    print(f"model sfdr {value:.2f} dB, tone {signal:.4f} V")
    assert abs(signal - 0.3) < 0.01
    assert math.isfinite(value) and value > 40.0


def test_calibration_balances_the_offset(tmp_path):
    image = build(tmp_path, PARAMS)
    result, held = record(image, tmp_path, "+points=8", "+calibrate", "+amplitude=0")
    assert result.returncode == 0
    assert "cal_clip = 0" in result.stdout
    samples = spectrum.read_record(held)
    assert max(abs(value) for value in samples) < 1.5e-3


@pytest.mark.parametrize("change", ["missing", "unknown", "short"])
def test_bad_parameter_file_stops_the_model(tmp_path, change):
    lines = [line for line in PARAMS.read_text().splitlines() if line.strip()]
    if change == "missing":
        lines = [line for line in lines if not line.startswith("r_on ")]
    elif change == "unknown":
        lines.append("r_spare 100")
    else:
        lines = [("a0 1000 2000" if line.startswith("a0 ") else line) for line in lines]
    broken = tmp_path / "broken.params"
    broken.write_text("\n".join(lines) + "\n")
    image = build(tmp_path, broken)
    result, _ = record(image, tmp_path, "+points=8")
    assert result.returncode != 0
    assert "model:" in result.stdout + result.stderr
