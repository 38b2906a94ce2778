# Block bench runner tests

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import run_blocks  # noqa: E402

KIT = pathlib.Path("/kit")
MODELS = "/kit/ihp-sg13g2/libs.tech/ngspice/models"


# Pick the model sections, temperature and supply of a corner
@pytest.mark.parametrize("corner, mos, passive, temp, vdd", [
    ("ss_cold", "ss", "wcs", "-40", "1.08"),
    ("ff_hot", "ff", "bcs", "85", "1.32"),
    ("tt", "tt", "typ", "27", "1.2"),
    ("ss_bcs_cold", "ss", "bcs", "-40", "1.08"),
    ("ff_wcs_hot", "ff", "wcs", "85", "1.32"),
    ("ff_hot_low", "ff", "bcs", "85", "1.08"),
])
def test_corner_header_sections(corner, mos, passive, temp, vdd):
    lines = run_blocks.header(corner, KIT).splitlines()
    sections = [line for line in lines if line.startswith(".lib")]
    assert sections == [
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
    ]
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines
    with pytest.raises(run_blocks.BenchError):
        run_blocks.header("fs_cold", KIT)


# Read figures, skip meas reports and refuse a garbled figure line
@pytest.mark.parametrize("garbled", [
    "ron_0v3_ohm = ",
    "ron_0v3_ohm = 42.6.75",
    "ron_0v3_ohm = nan",
    "ron_0v3_ohm = 42.675 ohm",
    "ron_max_ohm = 53.455",
])
def test_garbled_figure_line_is_refused(garbled):
    output = "\n".join([
        "ron_0v3_ohm = 42.675",
        "va                  =  3.000000e-01",
        "delay_straight_down =  9.422083e-10 targ=  5.511680e-07 trig=  5.502258e-07",
        "ron_max_ohm = 53.455",
    ])
    assert run_blocks.parse_figures(output) == {"ron_0v3_ohm": 42.675, "ron_max_ohm": 53.455}
    with pytest.raises(run_blocks.BenchError):
        run_blocks.parse_figures(output + "\n" + garbled)
    with pytest.raises(run_blocks.BenchError):
        run_blocks.parse_figures("va                  =  3.000000e-01\n")


# Run a named crossing on any deck, and keep the default corners
def test_crossing_corners_are_run_only_when_named():
    assert run_blocks.DEFAULT_CORNERS == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert run_blocks.deck_corners("deck\n* corners: ff_cold\n") == ["ff_cold"]
    assert run_blocks.chosen_corners(["ff_cold"], None) == ["ff_cold"]
    assert run_blocks.chosen_corners(["tt", "ff_cold"], ["ff_cold", "ss_cold"]) == ["ff_cold"]
    assert run_blocks.chosen_corners(["ff_cold"], ["ss_bcs_hot", "tt"]) == ["ss_bcs_hot"]
    assert run_blocks.chosen_corners(["tt", "ss_cold"], ["ff_wcs_cold", "ss_cold"]) == ["ss_cold", "ff_wcs_cold"]
    with pytest.raises(run_blocks.BenchError):
        run_blocks.chosen_corners(["tt"], ["ss_bsc_hot"])
