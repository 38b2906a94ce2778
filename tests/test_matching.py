# Centroids and dummies of matched groups

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "matching.py"
CASES = ROOT / "tests" / "cases" / "matching"
GDS = ROOT / "build" / "gds"
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
MAGICRC = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
sys.path.insert(0, str(ROOT / "tools"))

import matching  # noqa: E402
from matching import Group  # noqa: E402

INPUT_PAIR = matching.GROUPS[0]
FOLDING_SINKS = next(group for group in matching.GROUPS if group.name == "folding sinks")
COMPARATOR_PAIR = next(group for group in matching.GROUPS if group.cell == "comparator")


# Fail outright where the check cannot run, which a listed miss must not hide
def check(group, gds_dir=GDS):
    try:
        problems = matching.check(group, gds_dir)
    except matching.MatchingError as error:
        pytest.fail(f"cannot check {error}", pytrace=False)
    for problem in problems:
        print(f"  FAIL {problem}")
    return problems


# Draw a copy of a layout script in a scratch tree, as make layout does
def draw(tmp_path, cell, patch=None):
    tree = tmp_path / "tree"
    (tree / "layout").mkdir(parents=True)
    (tree / "build" / "gds").mkdir(parents=True)
    (tree / "build" / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / f"{cell}.tcl", tree / "layout")
    if patch:
        print(f"applying {patch.name}")
        subprocess.run(["git", "apply", str(patch)], cwd=tree, check=True, timeout=60)

    log = tree / "build" / "layout" / f"{cell}.log"
    print(f"drawing {cell} in {tree}")
    with open(log, "w") as output:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"layout/{cell}.tcl"], cwd=tree,
                       stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT, timeout=300)
    if not (tree / "build" / "gds" / f"{cell}.gds").is_file():
        pytest.fail(f"magic wrote no {cell}.gds:\n" + "\n".join(log.read_text().splitlines()[-20:]), pytrace=False)
    return tree / "build" / "gds"


def run_cli(*args):
    result = subprocess.run([PYTHON, str(SCRIPT), *args], capture_output=True, text=True, cwd=ROOT, timeout=120)
    print(result.stdout, result.stderr)
    return result


# Check the layers against the kit
def test_layers_match_the_kit():
    deck = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    defined = dict(re.findall(r"^(\w+) = (?:get_polygons|labels)\((\d+, \d+)\)", deck.read_text(), re.M))
    layers = {"gatpoly_drw": matching.GATPOLY, "via1_drw": matching.VIA1, "via2_drw": matching.VIA2,
              "mim_drw": matching.MIM, "via3_drw": matching.VIA3, "via4_drw": matching.VIA4,
              "topvia1_drw": matching.TOPVIA1, "topmetal1_drw": matching.TOPMETAL1,
              "polyres_drw": matching.POLYRES, "topvia2_drw": matching.TOPVIA2}
    for name, layer in layers.items():
        assert defined[name] == f"{layer[0]}, {layer[1]}", name
    for name, metal in zip(["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"],
                           matching.METALS):
        assert defined[f"{name}_text"] == f"{metal[0]}, {matching.LABEL_DATATYPE}", name
        assert defined[f"{name}_drw"] == f"{metal[0]}, {metal[1]}", name


# Every drawn block has its groups in the table or none to match
def test_every_layout_script_is_covered():
    scripts = {path.stem for path in (ROOT / "layout").glob("*.tcl")}
    covered = {group.cell for group in matching.GROUPS} | set(matching.CELLS_WITHOUT_GROUPS)
    assert scripts <= covered, f"no matched group and not listed as without one: {sorted(scripts - covered)}"


@pytest.mark.parametrize("cell", matching.CELLS_WITHOUT_GROUPS)
def test_block_without_groups_is_read(cell):
    found = matching.extract(GDS / f"{cell}.gds", cell)
    print(f"{cell}: {len(found.fingers)} fingers in {len(found.units)} units, labels {sorted(found.labels)}")
    for unit in found.units:
        print(f"  {unit.describe()}")
    assert found.labels


# Check each group of the table on its drawn GDS
@pytest.mark.parametrize("group", [
    pytest.param(group, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=group.miss)
                 if group.miss else ())
    for group in matching.GROUPS
], ids=[f"{group.cell}_{group.name.replace(' ', '_')}" for group in matching.GROUPS])
def test_drawn_group_is_matched(group):
    assert check(group) == []


def test_input_pair_sides_and_dummies():
    cell = matching.extract(GDS / "amp.gds", "amp")
    (a, a_nets), (b, b_nets) = matching.sides(INPUT_PAIR, cell)
    assert (a_nets, b_nets, len(a), len(b)) == (["inn"], ["inp"], 8, 8)
    dummies = [unit for unit in cell.units if unit.dummy]
    print("dummies:", *(unit.describe() for unit in dummies), sep="\n  ")

    # Count the dummies of the pair's size, because the sinks and the mirror have their own
    assert len([unit for unit in dummies if unit.size == ("pmos", 2.5, 0.2, 2)]) == 4


# Split on the gate without naming the nets, as for a pair on unlabelled nets
def test_split_without_named_nets():
    group = Group("amp", "input pair by its gates", "pmos", "source fold_a>pmos, drain fold_a|fold_b", "gate")
    cell = matching.extract(GDS / "amp.gds", "amp")
    assert [nets for _, nets in matching.sides(group, cell)] == [["inn"], ["inp"]]
    assert check(group) == []


# Draw planted layouts and check that the group fails
@pytest.mark.parametrize("group, patch, problems", [
    (INPUT_PAIR, None, []),
    (INPUT_PAIR, "input_pair_units_swapped.patch",
     ["amp input pair: centroids of A and B 1.030 um apart (dx 1.030,"]),
    (INPUT_PAIR, "input_pair_dummy_dropped.patch",
     ["amp input pair: no dummy at the right end of the row at y 61.035 um"]),
    (FOLDING_SINKS, None, []),
    (FOLDING_SINKS, "folding_sinks_units_swapped.patch",
     ["amp folding sinks: centroids of A and B 2.180 um apart (dx 2.180,"]),
    (COMPARATOR_PAIR, None, []),
    (COMPARATOR_PAIR, "comparator_pair_units_swapped.patch",
     ["comparator preamplifier input pair: centroids of A and B 1.140 um apart"]),
    (COMPARATOR_PAIR, "comparator_pair_dummy_dropped.patch",
     ["comparator preamplifier input pair: no dummy at the right end of the row at y 19.800 um"]),
], ids=["amp_unpatched", "amp_units_swapped", "amp_dummy_dropped", "amp_sinks_unpatched", "amp_sinks_swapped",
        "comparator_unpatched", "comparator_units_swapped", "comparator_dummy_dropped"])
def test_planted_layout(tmp_path, group, patch, problems):
    gds_dir = draw(tmp_path, group.cell, CASES / patch if patch else None)
    found = check(group, gds_dir)
    assert len(found) == len(problems)
    for line, start in zip(found, problems):
        assert line.startswith(start)


# Refuse what cannot be checked
def cannot_check(group, gds_dir=GDS):
    with pytest.raises(matching.MatchingError) as error:
        matching.check(group, gds_dir)
    print(f"  cannot check {error.value}")
    return str(error.value)


def test_missing_gds_fails(tmp_path):
    assert cannot_check(INPUT_PAIR, tmp_path) == f"amp input pair: {tmp_path / 'amp.gds'}: no such file"


def test_missing_cell_fails(tmp_path):
    shutil.copy(GDS / "amp.gds", tmp_path / "nocell.gds")
    group = Group("nocell", "input pair", "pmos", "", "gate", "inn", "inp")
    assert cannot_check(group, tmp_path) == f"nocell input pair: {tmp_path / 'nocell.gds'}: no cell nocell"


@pytest.mark.parametrize("group, problem", [
    (Group("amp", "nmos on the inputs", "nmos", "", "gate", "inn", "inp"),
     "no nmos devices on side A (gate on inn)"),
    (Group("amp", "pair on the wrong drains", "pmos", "drain fold_a", "gate", "inn", "inp"),
     "no pmos devices on side B (gate on inp)"),
    (Group("amp", "pair on a diffusion of inn", "pmos", "source inn>pmos", "gate", "inn", "inp"),
     "'inn>pmos' reaches no net"),
    (Group("amp", "unlabelled net", "pmos", "", "gate", "nonet", "inp"), "no label nonet in cell amp"),
    (Group("amp", "nmos by their gates", "nmos", "gate inn", "gate"), "0 nets on the gate (no devices), not two"),
    (Group("amp", "split on a drain", "nmos", "gate fold_a", "drain"),
     "a split on drain needs a source to tell the two diffusions apart"),
], ids=["no_devices", "no_devices_on_b", "no_net", "no_label", "split_without_devices", "split_without_source"])
def test_group_without_devices_fails(group, problem):
    assert cannot_check(group) == f"amp {group.name}: {problem}"


def test_command_line(tmp_path):
    misses = [group.miss for group in matching.GROUPS if group.miss]
    result = run_cli()
    lines = result.stdout.splitlines()
    assert result.returncode == (1 if misses else 0) and "  PASS amp input pair" in lines
    listed = [line for line in lines if line.startswith("  listed miss: ")]
    assert listed == [f"  listed miss: {miss}" for miss in misses]
    assert lines[-1] == f"matching: {len(misses)} of {len(matching.GROUPS)} groups failed"

    result = run_cli("--gds", str(tmp_path), "amp")
    assert result.returncode == 1
    assert f"  FAIL cannot check amp input pair: {tmp_path / 'amp.gds'}: no such file" in result.stdout

    result = run_cli("nocell")
    assert result.returncode == 1 and "no group of cell nocell" in result.stderr
