# Ranking of the hold noise by device

import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noise_rank  # noqa: E402

CELLS = """\
.subckt amp inp inn out fold_a fold_b vbn vdd vss
X1 fold_a inn tail tail sg13_lv_pmos w=5u l=0.2u ng=2
X2 fold_b inp tail tail sg13_lv_pmos w=5u l=0.2u ng=2
X3 fold_a vsink vss vss sg13_lv_nmos w=18u l=1.5u ng=6
.ends amp
"""
DECK = """\
Xhold_amp vcm hold_inn hold_out hold_fold_a hold_fold_b hold_vbn vdd 0 amp
Rhold_source0 hold_source0 hold_pad0 1k
"""


def rawfile(sources):
    """A one-point ASCII rawfile of integrated noise, its total the sum of the sources in power."""
    total = math.sqrt(sum(value * value for name, value in sources if not name.endswith("_pmos")))
    names = [("v(onoise_total)", total)] + [(f"v(onoise_total_{name})", value) for name, value in sources]
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(names)]
    lines.append("Values:")
    lines.append(f" 0\t{names[0][1]:.15e}")
    lines += [f"\t{value:.15e}" for _, value in names[1:]]
    return "\n".join(lines) + "\n"


SOURCES = [
    ("n.xhold_amp.x1.nsg13_lv_pmos", 999.0),
    ("n.xhold_amp.x1.nsg13_lv_pmos_idid", 30e-6),
    ("n.xhold_amp.x1.nsg13_lv_pmos_flicker", 10e-6),
    ("n.xhold_amp.x2.nsg13_lv_pmos_idid", 30e-6),
    ("n.xhold_amp.x3.nsg13_lv_nmos_idid", 40e-6),
    ("rhold_source0", 5e-6),
]


def folder(tmp_path, levels):
    for level, sources in levels.items():
        (tmp_path / f"hold_{level}.raw").write_text(rawfile(sources))
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    return tmp_path


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_ranks_devices_and_the_pair_share(tmp_path, capsys):
    assert noise_rank.main(["--dir", str(folder(tmp_path, {"0.3": SOURCES}))]) == 0
    output = capsys.readouterr().out
    pair = 30e-6 ** 2 + 10e-6 ** 2 + 30e-6 ** 2
    total = pair + 40e-6 ** 2 + 5e-6 ** 2
    assert figures(output)["pair_share_pct"] == round(100 * pair / total, 2)
    ranked = [line for line in output.splitlines() if line.startswith("noise_rank:  1.")]
    assert ranked == ["noise_rank:  1. xhold_amp.x3 sg13_lv_nmos (fold_a vsink vss vss): 40.0 uV, 45.4 %"]


def test_takes_the_level_with_the_largest_total(tmp_path, capsys):
    quiet = [(name, value / 2) for name, value in SOURCES]
    assert noise_rank.main(["--dir", str(folder(tmp_path, {"0.3": quiet, "0.9": SOURCES}))]) == 0
    assert "held level 0.9 V" in capsys.readouterr().out


def test_refuses_sources_that_miss_the_total(tmp_path, capsys):
    text = rawfile(SOURCES).replace("\t4.000000000000000e-05", "\t4.400000000000000e-05")
    (folder(tmp_path, {}) / "hold_0.3.raw").write_text(text)
    assert noise_rank.main(["--dir", str(tmp_path)]) == 1
    assert "add up to" in capsys.readouterr().err


def test_refuses_an_unparsed_value(tmp_path, capsys):
    text = rawfile(SOURCES).replace("\t4.000000000000000e-05", "\tnoise")
    (folder(tmp_path, {}) / "hold_0.3.raw").write_text(text)
    assert noise_rank.main(["--dir", str(tmp_path)]) == 1
    assert "unparsed value line" in capsys.readouterr().err


def test_fails_without_a_rawfile(tmp_path, capsys):
    assert noise_rank.main(["--dir", str(folder(tmp_path, {}))]) == 1
    assert "no hold_*.raw" in capsys.readouterr().err


def test_fails_without_the_pair(tmp_path, capsys):
    sources = [source for source in SOURCES if ".x1." not in source[0] and ".x2." not in source[0]]
    assert noise_rank.main(["--dir", str(folder(tmp_path, {"0.3": sources}))]) == 1
    assert "no input pair device" in capsys.readouterr().err
