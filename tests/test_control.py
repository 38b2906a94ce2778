# Calibration logic testbench in Icarus

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_control_testbench(tmp_path):
    image = tmp_path / "control_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "rtl/control.sv", "rtl/tb/control_tb.sv"],
                   cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout[-2000:])
    assert result.returncode == 0
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert "failures" in figures and "unknown_outputs" in figures, "testbench printed no verdict"
    assert re.search(r"ran (\d+) calibrations", result.stdout).group(1) == "3335"
    assert int(figures["failures"]) == 0
    assert int(figures["unknown_outputs"]) == 0


def test_benches_are_generated():
    result = subprocess.run(["python3", "tools/gen_benches.py", "--check"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
