# Own layout rule checks

import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

# Fail, never skip, when this interpreter has no klayout module
import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
sys.path.insert(0, str(ROOT / "tools"))

import layout_rules  # noqa: E402
from layout_rules import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                          NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, TOPMETAL2)

TAP_BOX = (7.5, -0.5, 9.5, 2.5)
NPLUS_BEYOND_TIE = "N+ area 4.000 x 2.000 um beyond 20 um of a substrate tie at (2.000, 1.000) um"

CLEAN = [
    # N+ area of an NMOS with its contacts
    (ACTIV, (0, 0, 4, 2)),
    (CONT, (0.5, 0.92, 0.66, 1.08)),
    (CONT, (3.34, 0.92, 3.5, 1.08)),

    # Substrate tie 4 um beside it
    (ACTIV, (8, 0, 9, 2)),
    (PSD, (7.8, -0.2, 9.2, 2.2)),
    (CONT, (8.42, 0.92, 8.58, 1.08)),
    (METAL1, (8.2, 0.2, 8.8, 1.8)),

    # Wide Metal1 and Metal2 pairs 0.3 um apart over 5 um
    (METAL1, (0, 20, 5, 20.5)),
    (METAL1, (0, 20.8, 5, 21.3)),
    (METAL2, (0, 30, 5, 30.5)),
    (METAL2, (0, 30.8, 5, 31.3)),

    # Metal1 pair 10.5 um wide, 0.7 um apart over 12 um
    (METAL1, (50, 0, 62, 10.5)),
    (METAL1, (50, 11.2, 62, 21.7)),

    # TopMetal2 pair 6 um wide, 6 um apart over 60 um
    (TOPMETAL2, (0, 100, 60, 106)),
    (TOPMETAL2, (0, 112, 60, 118)),
]


# Write a layout, flat or inside one child cell
def write_layout(path, shapes, child=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rules_top")
    cell = layout.create_cell("rules_core") if child else top
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


# Edit a flattened copy of any GDS
def edit_copy(source, target, layer, select, transform, single=False):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    shapes = top.shapes(layout.layer(*layer))
    chosen = [shape for shape in shapes.each() if select(shape.dbbox())]
    if not chosen or (single and len(chosen) != 1):
        raise ValueError(f"{len(chosen)} shapes of layer {layer[0]}/{layer[1]} selected in {source}")

    for shape in chosen:
        if transform is None:
            shapes.erase(shape)
        else:
            shape.transform(transform)
    layout.write(str(target))
    return target


# Delete the shapes of one layer inside a box (um)
def delete_shapes(source, target, layer, box):
    return edit_copy(source, target, layer, lambda bbox: bbox.inside(db.DBox(*box)), None)


# Move the shapes of one layer inside a box (um)
def move_shapes(source, target, layer, box, dx, dy):
    return edit_copy(source, target, layer, lambda bbox: bbox.inside(db.DBox(*box)), db.DTrans(db.DVector(dx, dy)))


# Shift the one metal line that covers a point (um)
def shift_line(source, target, layer, point, dx, dy):
    return edit_copy(source, target, layer, lambda bbox: bbox.contains(db.DPoint(*point)),
                     db.DTrans(db.DVector(dx, dy)), single=True)


def move_tap(source, target, dx, dy=0):
    for layer in (ACTIV, PSD, CONT, METAL1):
        move_shapes(source, target, layer, TAP_BOX, dx, dy)
        source = target
    return target


def run_rules(*paths, top=None):
    command = [PYTHON, str(SCRIPT), *(str(path) for path in paths)]
    if top:
        command += ["--top", top]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    lines = result.stdout.splitlines()
    violations = [line.strip() for line in lines if line.strip().startswith("VIOLATION")]
    return result.returncode, violations, lines[-1] if lines else "", result.stderr


@pytest.fixture
def clean(tmp_path):
    return write_layout(tmp_path / "clean.gds", CLEAN)


# Check the constants against the kit
def test_constants_match_the_kit():
    drc = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    defined = dict(re.findall(r"^(\w+) = get_polygons\((\d+, \d+)\)", (drc / "layers_def.drc").read_text(), re.M))
    layers = {"activ_drw": ACTIV, "cont_drw": CONT, "nsd_block": NSD_BLOCK, "metal1_drw": METAL1,
              "metal2_drw": METAL2, "psd_drw": PSD, "metal3_drw": METAL3, "nwell_drw": NWELL,
              "pwell_block": PWELL_BLOCK, "metal4_drw": METAL4, "metal5_drw": METAL5, "topmetal2_drw": TOPMETAL2}
    for name, layer in layers.items():
        assert defined[name] == f"{layer[0]}, {layer[1]}", name

    rules = json.loads((drc / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert layout_rules.TIE_DISTANCE == rules["LU_b"]
    for name, _, width, run, space in layout_rules.SPACING_RULES:
        key = name.replace(".", "_") if name[:2] in ("M1", "TM") else "Mn_" + name[-1]
        assert (width, run, space) == (rules[key + "_w"], rules[key + "_cr"], rules[key]), name


def test_clean_layout_passes(clean):
    status, violations, last, _ = run_rules(clean)
    assert (status, violations, last) == (0, [], "layout_rules: 0 violations in 1 files")


def test_layout_in_a_child_cell(tmp_path):
    child = write_layout(tmp_path / "child.gds", CLEAN, child=True)
    status, violations, _, _ = run_rules(child)
    assert (status, violations) == (0, [])

    status, violations, _, _ = run_rules(delete_shapes(child, tmp_path / "planted.gds", CONT, TAP_BOX))
    assert status == 1 and violations == [f"VIOLATION LU.b Activ: {NPLUS_BEYOND_TIE}"]


# Plant one violation of each rule
@pytest.mark.parametrize("plant, rule, text", [
    (lambda source, target: move_tap(source, target, 25), "LU.b", NPLUS_BEYOND_TIE),
    (lambda source, target: move_tap(source, target, 13), "LU.b",
     "N+ area 1.000 x 2.000 um beyond 20 um of a substrate tie at (0.500, 1.000) um"),
    (lambda source, target: move_tap(source, target, 11, 17), "LU.b", NPLUS_BEYOND_TIE),
    (lambda source, target: delete_shapes(source, target, ACTIV, TAP_BOX), "LU.b", NPLUS_BEYOND_TIE),
    (lambda source, target: delete_shapes(source, target, CONT, TAP_BOX), "LU.b", NPLUS_BEYOND_TIE),
    (lambda source, target: shift_line(source, target, METAL1, (2.5, 21), 0, -0.1), "M1.e",
     "space 0.200 um below 0.22 um at (2.500, 20.600) um"),
    (lambda source, target: shift_line(source, target, METAL1, (2.5, 21), 3.8, -0.1), "M1.e",
     "space 0.200 um below 0.22 um at (4.400, 20.600) um"),
    (lambda source, target: shift_line(source, target, METAL2, (2.5, 31), 0, -0.07), "M2.e",
     "space 0.230 um below 0.24 um at (2.500, 30.615) um"),
    (lambda source, target: shift_line(source, target, METAL1, (56, 15), 0, -0.2), "M1.f",
     "space 0.500 um below 0.6 um"),
    (lambda source, target: shift_line(source, target, TOPMETAL2, (30, 115), 0, -2), "TM2.bR",
     "space 4.000 um below 5 um at (30.000, 108.000) um"),
], ids=["tap_25um", "tap_far_end_21um", "tap_diagonal_21um", "tap_removed", "tap_contact_removed",
        "metal1_0u20", "metal1_0u20_run_1u2", "metal2_0u23", "metal1_10um_0u5", "topmetal2_4um"])
def test_planted_violation_is_reported(clean, tmp_path, plant, rule, text):
    status, violations, last, _ = run_rules(plant(clean, tmp_path / "planted.gds"))
    assert status == 1
    assert len(violations) == 1 and violations[0].startswith(f"VIOLATION {rule} ") and text in violations[0]
    assert last == "layout_rules: 1 violations in 1 files"


# Shift shapes to the limits, which the rules allow
@pytest.mark.parametrize("plant", [
    lambda source, target: move_tap(source, target, 11),
    lambda source, target: move_tap(source, target, 5.6, 13.6),
    lambda source, target: shift_line(source, target, METAL1, (2.5, 21), 0, -0.08),
    lambda source, target: shift_line(source, target, METAL1, (2.5, 21), 4, -0.1),
    lambda source, target: shift_line(source, target, METAL2, (2.5, 31), 0, -0.06),
    lambda source, target: shift_line(source, target, METAL1, (56, 15), 0, -0.1),
    lambda source, target: shift_line(source, target, TOPMETAL2, (30, 115), 0, -1),
], ids=["tap_far_end_19um", "tap_diagonal_19u2", "metal1_0u22", "metal1_0u20_run_1u0", "metal2_0u24",
        "metal1_10um_0u6", "topmetal2_5um"])
def test_shift_to_the_limit_passes(clean, tmp_path, plant):
    status, violations, _, _ = run_rules(plant(clean, tmp_path / "limit.gds"))
    assert (status, violations) == (0, [])


def test_tie_inside_nwell_does_not_count(tmp_path):
    status, violations, _, _ = run_rules(write_layout(tmp_path / "tie_in_nwell.gds", CLEAN + [(NWELL, TAP_BOX)]))
    assert status == 1 and [line.split()[1] for line in violations] == ["LU.b"]


@pytest.mark.parametrize("layer, rule", [(METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")])
def test_upper_metal_pair_at_0u23_is_reported(tmp_path, layer, rule):
    path = write_layout(tmp_path / "upper.gds", CLEAN + [(layer, (0, 40, 5, 40.5)), (layer, (0, 40.73, 5, 41.23))])
    status, violations, _, _ = run_rules(path)
    assert status == 1 and [line.split()[1] for line in violations] == [rule]


# Edge cases that meet the rules
@pytest.mark.parametrize("extra", [
    [(METAL1, (0, 40, 5, 40.3)), (METAL1, (0, 40.51, 5, 40.81))],
    [(METAL2, (0, 40, 5, 40.39)), (METAL2, (0, 40.62, 5, 41.01))],
    [(METAL1, (0, 50, 5, 50.5)), (METAL1, (4.2, 50.7, 9.2, 51.2))],
    [(METAL2, (80, 0, 92, 10)), (METAL2, (80, 10.5, 92, 20.5))],
    [(NWELL, (200, 0, 210, 10)), (ACTIV, (203, 3, 207, 7))],
    [(PWELL_BLOCK, (200, 0, 210, 10)), (ACTIV, (203, 3, 207, 7))],
    [(NSD_BLOCK, (200, 0, 210, 10)), (ACTIV, (203, 3, 207, 7))],
], ids=["metal1_0u3_wide_at_0u21", "metal2_0u39_wide_at_0u23", "run_0u8", "metal2_10um_wide_at_0u5",
        "nplus_in_nwell_far", "nplus_in_pwell_block_far", "nsd_block_far"])
def test_edge_case_passes(tmp_path, extra):
    status, violations, _, _ = run_rules(write_layout(tmp_path / "edge.gds", CLEAN + extra))
    assert (status, violations) == (0, [])


def test_several_files_add_up(clean, tmp_path):
    planted = shift_line(clean, tmp_path / "planted.gds", METAL1, (2.5, 21), 0, -0.1)
    status, violations, last, _ = run_rules(clean, planted, planted)
    assert (status, len(violations), last) == (1, 2, "layout_rules: 2 violations in 3 files")


# Refuse what cannot be checked
def test_missing_file_fails(clean, tmp_path):
    status, _, last, errors = run_rules(clean, tmp_path / "missing.gds")
    assert status == 1 and last == "layout_rules: 0 violations in 1 files" and "missing.gds: no such file" in errors


@pytest.mark.parametrize("shapes", [[], [((189, 4), (0, 0, 10, 10))]], ids=["empty", "other_layers_only"])
def test_layout_without_rule_layers_fails(tmp_path, shapes):
    status, _, last, errors = run_rules(write_layout(tmp_path / "empty.gds", shapes))
    assert status == 1 and last == "layout_rules: 0 violations in 0 files" and "no shapes" in errors


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    status, _, last, errors = run_rules(garbled)
    assert status == 1 and last == "layout_rules: 0 violations in 0 files" and "unreadable" in errors


def test_top_cell_is_chosen(tmp_path):
    path = write_layout(tmp_path / "two_tops.gds", CLEAN)
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("spare").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))

    assert run_rules(path)[0] == 1
    assert run_rules(path, top="rules_top")[0] == 0
    assert run_rules(path, top="nocell")[0] == 1


# Drawn layouts from make layout
GDS = ROOT / "build" / "gds"


def drawn(cell):
    path = GDS / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make layout first", pytrace=False)
    return path


# Delete the ring of one layer between two boxes (um)
def delete_ring(source, target, layer, outer, inner):
    return edit_copy(source, target, layer,
                     lambda bbox: bbox.inside(db.DBox(*outer)) and not bbox.inside(db.DBox(*inner)), None)


@pytest.mark.parametrize("cell", ["bootswitch", "sampcap"])
def test_drawn_layout_passes(cell):
    status, violations, last, errors = run_rules(drawn(cell))
    assert (status, violations, last, errors) == (0, [], "layout_rules: 0 violations in 1 files", "")


# Plant one violation of each rule that the drawn shapes can break
# The NMOS guard ring is the only substrate tie of the bootswitch.
DRAWN_PLANTS = [
    ("bootswitch", lambda source, target: delete_ring(source, target, ACTIV, (-1.1, -1.1, 16, 3.7),
                                                      (-0.75, -0.75, 15.63, 3.3)),
     "LU.b", "beyond 20 um of a substrate tie"),
    ("bootswitch", lambda source, target: move_shapes(source, target, METAL3, (1.3, -2.3, 10.2, -1.7), 0, -0.2),
     "M3.e", "space 0.200 um below 0.24 um"),
    ("bootswitch", lambda source, target: move_shapes(source, target, METAL5, (22, -5.5, 23.3, -3.5), 0, -1.4),
     "M5.e", "space 0.200 um below 0.24 um"),
    ("sampcap", lambda source, target: move_shapes(source, target, METAL5, (-3.1, 11.4, 0, 15.6), -0.2, 0),
     "M5.e", "space 0.200 um below 0.24 um"),
]


@pytest.mark.parametrize("cell, plant, rule, text", DRAWN_PLANTS,
                         ids=["bootswitch_guard_ring_removed", "bootswitch_vin_track_0u20_from_bottom",
                              "bootswitch_top_plate_tab_0u20_from_boost_cap", "sampcap_plate_a_tab_0u20_from_plate"])
def test_planted_violation_in_drawn_layout_is_reported(tmp_path, cell, plant, rule, text):
    status, violations, last, _ = run_rules(plant(drawn(cell), tmp_path / f"{cell}_planted.gds"))
    assert status == 1 and violations
    assert all(line.startswith(f"VIOLATION {rule} ") and text in line for line in violations), violations
    assert last == f"layout_rules: {len(violations)} violations in 1 files"


# Check that every rule left out has nothing to break
# LU.b needs an N+ area, a spacing rule a wide line and a second shape that runs past its run length.
@pytest.mark.parametrize("cell", ["bootswitch", "sampcap"],
                         ids=["bootswitch_no_wide_metal1_metal2_metal4_nor_second_10um_metal5",
                              "sampcap_no_nplus_area_for_lu_b_nor_second_10um_metal5"])
def test_rules_not_planted_in_drawn_layout_cannot_apply(cell):
    layout, top = layout_rules.load(drawn(cell), None)
    shapes = {name: layout_rules.region(layout, top, layer) for name, layer in layout_rules.LAYERS.items()}
    outside_well = shapes["NWell"] + shapes["PWell.block"]
    nplus = (shapes["Activ"] - shapes["pSD"] - shapes["nSD.block"]) - outside_well
    applicable = set() if nplus.is_empty() else {"LU.b"}

    for name, layer_name, width, run, _ in layout_rules.SPACING_RULES:
        metal = shapes[layer_name]
        half = round(width / 2 / layout.dbu)
        long_shapes = [polygon for polygon in metal.each()
                       if max(polygon.bbox().width(), polygon.bbox().height()) * layout.dbu > run]
        if not metal.sized(-half).sized(half).is_empty() and len(long_shapes) >= 2:
            applicable.add(name)

    assert applicable == {rule for planted, _, rule, _ in DRAWN_PLANTS if planted == cell}
