# Time of each bench from its run folders

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_cpu  # noqa: E402


def run_folder(top, parts, start, end):
    folder = top.joinpath(*parts)
    folder.mkdir(parents=True)
    for name, time in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (time, time))
    return folder


def test_runs_add_up_by_bench(tmp_path):
    top = tmp_path / "muxsampler"
    run_folder(top, ["spec", "sfdr", "tt"], 1000.0, 1500.0)
    run_folder(top, ["spec", "sfdr", "ss_cold"], 1000.0, 1300.0)
    run_folder(top, ["spec", "psrr", "tt"], 2000.0, 2040.0)
    run_folder(top, ["faults", "open_channel_latch", "spec", "channel", "tt"], 3000.0, 3010.0)
    seconds, runs = bench_cpu.totals(top)
    assert seconds["sfdr"] == pytest.approx(800.0)
    assert runs["sfdr"] == 2
    assert seconds["psrr"] == pytest.approx(40.0)
    assert seconds["faults/open_channel_latch"] == pytest.approx(10.0)


def test_a_link_to_an_older_file_does_not_count(tmp_path):
    top = tmp_path / "muxsampler"
    folder = run_folder(top, ["spec", "calibration", "tt_sample_1"], 1000.0, 1070.0)
    image = tmp_path / "control_cosim.vvp"
    image.write_text("x\n")
    os.utime(image, (100.0, 100.0))
    (folder / "cosim2354").symlink_to(image)
    seconds, _ = bench_cpu.totals(top)
    assert seconds["calibration"] == pytest.approx(70.0)


def test_command_prints_the_larger_bench_first(tmp_path):
    top = tmp_path / "muxsampler"
    run_folder(top, ["spec", "psrr", "tt"], 0.0, 40.0)
    run_folder(top, ["spec", "sfdr", "tt"], 0.0, 500.0)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_cpu.py"), str(top)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("muxsampler.sfdr") and lines[0].endswith("500 s")
    assert lines[1].startswith("muxsampler.psrr") and lines[1].endswith("40 s")
    assert lines[-1].endswith("540 s")


@pytest.mark.parametrize("make", ["missing", "empty"])
def test_a_folder_without_runs_fails(tmp_path, make):
    top = tmp_path / "muxsampler"
    if make == "empty":
        (top / "spec").mkdir(parents=True)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_cpu.py"), str(top)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bench_cpu:" in result.stderr
