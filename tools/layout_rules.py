"""Latch-up and wide-metal spacing rules"""

import argparse
import pathlib
import sys

import klayout.db as db

# SG13G2 layers (GDS layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Latch-up distance (LU.b), um
TIE_DISTANCE = 20.0

# Wide-metal spacing rules: name, layer, width above, run above, space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

LAYERS = {
    "Activ": ACTIV, "Cont": CONT, "nSD.block": NSD_BLOCK,
    "Metal1": METAL1, "Metal2": METAL2, "pSD": PSD, "Metal3": METAL3,
    "NWell": NWELL, "PWell.block": PWELL_BLOCK, "Metal4": METAL4,
    "Metal5": METAL5, "TopMetal2": TOPMETAL2,
}

# Points of the polygon that stands for a circle
CIRCLE_POINTS = 128


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not pathlib.Path(path).is_file():
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable ({str(error).splitlines()[0]})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{len(tops)} top cells ({names}), name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(layout, value):
    return value * layout.dbu


def point_text(layout, point):
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f}) um"


def check_latchup(layout, shapes):
    outside_well = shapes["NWell"] + shapes["PWell.block"]
    nplus = (shapes["Activ"] - shapes["pSD"] - shapes["nSD.block"]) - outside_well
    ties = (shapes["Activ"] & shapes["pSD"]) - outside_well
    ties = ties.interacting(shapes["Cont"]).merged()

    # Grow the ties by a circle, because sizing would credit their corners out to 28 um
    radius = round(TIE_DISTANCE / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()

    violations = []
    for polygon in (nplus - reach).each_merged():
        box = polygon.bbox()
        size = f"{um(layout, box.width()):.3f} x {um(layout, box.height()):.3f} um"
        violations.append(("LU.b", "Activ", f"N+ area {size} beyond {TIE_DISTANCE:g} um of a substrate tie",
                           box.center()))
    return violations


def check_spacing(layout, shapes, rule):
    name, layer_name, width, run, space = rule
    metal = shapes[layer_name]
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # Check with shielding off, because a wide line's own edges lie on it and would hide every gap
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian,
                                   None, round(run / layout.dbu) + 1, None, False)

    # Keep one marker for each gap, which both lines of a wide pair report
    markers = {}
    for pair in pairs.each():
        markers.setdefault(pair.bbox(), pair)

    return [(name, layer_name, f"space {um(layout, pair.distance()):.3f} um below {space:g} um",
             box.center()) for box, pair in sorted(markers.items(), key=lambda item: (item[0].left, item[0].bottom))]


def check_file(path, top_name):
    layout, top = load(path, top_name)
    print(f"layout_rules: {path} cell {top.name}")

    shapes = {name: region(layout, top, layer) for name, layer in LAYERS.items()}
    counts = ", ".join(f"{name} {shapes[name].count()}" for name in LAYERS if not shapes[name].is_empty())
    if not counts:
        raise LayoutError("no shapes on any layer that the rules read")
    print(f"  shapes: {counts}")

    # Check each rule
    violations = check_latchup(layout, shapes)
    print(f"  LU.b: {len(violations)} violations")
    for rule in SPACING_RULES:
        found = check_spacing(layout, shapes, rule)
        if found or not shapes[rule[1]].is_empty():
            print(f"  {rule[0]}: {len(found)} violations")
        violations += found

    for name, layer_name, text, point in violations:
        print(f"  VIOLATION {name} {layer_name}: {text} at {point_text(layout, point)}")
    return len(violations)


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules of SG13G2.")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    args = parser.parse_args()

    violations = 0
    checked = 0
    failed = 0
    for path in args.gds:
        try:
            violations += check_file(path, args.top)
            checked += 1
        except LayoutError as error:
            print(f"layout_rules: {path}: {error}", file=sys.stderr)
            failed += 1

    print(f"layout_rules: {violations} violations in {checked} files")
    return 1 if violations or failed else 0


if __name__ == "__main__":
    sys.exit(main())
