"""Centroids and dummies of matched device groups"""

import argparse
import dataclasses
import itertools
import math
import pathlib
import sys

import klayout.db as db

from layout_rules import ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NSD_BLOCK, NWELL, PSD, TOPMETAL2

# SG13G2 layers (GDS layer, datatype)
GATPOLY = (5, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
MIM = (36, 0)
VIA3 = (49, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
TOPVIA2 = (133, 0)
WIRING = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
LABEL_DATATYPE = 25

RAILS = ("vdd", "vss")
OFF_RAIL = {"nmos": "vss", "pmos": "vdd"}
TERMINALS = ("gate", "source", "drain")

# Tolerance on the distance between the A and B centroids, as a fraction of the group's gate pitch
TOLERANCE_FRACTION = 0.1


@dataclasses.dataclass(frozen=True)
class Group:
    """Devices of one kind that select matches, split into A and B by the net on one terminal.

    select is a list of clauses such as 'source vss, gate inn'. The nets of clauses, a and b are
    net expressions: a label, each '>nmos' or '>pmos' after it stepping across that device's channel
    to the far diffusion with the rails left out, and '|' between alternatives. Without a and b the
    split terminal must carry exactly two nets, taken in name order.
    """
    cell: str
    name: str
    kind: str
    select: str
    split: str
    a: str = ""
    b: str = ""
    miss: str = ""


# Matched groups of the drawn blocks
GROUPS = [
    Group("amp", "input pair", "pmos", "source fold_a>pmos", "gate", "inn", "inp"),
    Group("comparator", "preamplifier input pair", "nmos", "gate inp>nmos", "gate"),
    Group("amp", "folding sinks", "nmos", "source vss", "drain", "fold_a", "fold_b"),
    Group("amp", "top mirror", "pmos", "source vdd", "drain", "fold_a>nmos>pmos", "fold_b>nmos>pmos"),
]
CELLS_WITHOUT_GROUPS = ("bootswitch", "sampcap")


class MatchingError(Exception):
    pass


@dataclasses.dataclass(eq=False)
class Finger:
    kind: str
    gate: str
    diffusions: tuple
    width: float
    length: float
    x: float
    y: float
    box: db.DBox
    active: int

    @property
    def dummy(self):
        first, second = self.diffusions
        tied = first == second and self.gate in (first, *RAILS)
        return tied or (self.gate == OFF_RAIL[self.kind] and {first, second} <= set(RAILS))

    @property
    def size(self):
        return (self.kind, round(self.width, 3), round(self.length, 3))


@dataclasses.dataclass
class Unit:
    fingers: list

    @property
    def x(self):
        return sum(finger.x for finger in self.fingers) / len(self.fingers)

    @property
    def bottom(self):
        return min(finger.box.bottom for finger in self.fingers)

    @property
    def top(self):
        return max(finger.box.top for finger in self.fingers)

    @property
    def dummy(self):
        return all(finger.dummy for finger in self.fingers)

    @property
    def size(self):
        return (*self.fingers[0].size, len(self.fingers))

    def describe(self):
        first = self.fingers[0]
        nets = sorted(set(first.diffusions) | {first.gate})
        return (f"{first.kind} {len(self.fingers)} x W {first.width:g} L {first.length:g} at x {self.x:.3f} "
                f"(gate {first.gate}, nets {' '.join(nets)})")


@dataclasses.dataclass
class Cell:
    name: str
    labels: set
    fingers: list
    units: list


def load(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MatchingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MatchingError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    top = layout.cell(cell_name)
    if top is None:
        raise MatchingError(f"{path}: no cell {cell_name}")
    return layout, top


def layer_index(layout, layer):
    index = layout.find_layer(*layer)
    return index if index is not None else layout.layer(*layer)


def extract(path, cell_name):
    layout, top = load(path, cell_name)

    # Keep the labels of the top cell alone, because the device cells carry their own
    ports = {}
    for metal in METALS:
        index = layout.find_layer(metal[0], LABEL_DATATYPE)
        if index is None:
            continue
        texts = [shape.text for shape in top.shapes(index).each() if shape.is_text()]
        if texts:
            ports[metal] = layout.layer(db.LayerInfo(f"ports {metal[0]}"))
            for text in texts:
                top.shapes(ports[metal]).insert(text)

    # Give the substrate a shape, which NMOS bulk terminals need
    substrate = layout.layer(db.LayerInfo("substrate"))
    top.shapes(substrate).insert(top.bbox().enlarged(1000))
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {layer: l2n.make_layer(layer_index(layout, layer), f"{layer[0]}/{layer[1]}")
             for layer in [ACTIV, GATPOLY, CONT, NSD_BLOCK, PSD, NWELL, POLYRES, MIM, *WIRING]}
    bulk = l2n.make_layer(substrate, "substrate")

    # Derive gates, diffusions and taps
    activ, well = drawn[ACTIV], drawn[NWELL]
    gate = (activ & drawn[GATPOLY]) - drawn[POLYRES]
    pactiv = activ & drawn[PSD]
    nactiv = activ - drawn[PSD] - drawn[NSD_BLOCK]
    derived = {
        "pgate": pactiv & gate & well,
        "ngate": (nactiv & gate) - well,
        "pdiff": (pactiv & well) - gate,
        "ndiff": (nactiv - well) - gate,
        "ntap": (nactiv & well) - gate,
        "ptap": (pactiv - well) - gate,
        "poly": drawn[GATPOLY] - drawn[POLYRES],
        "pwell": bulk - well,
        "topvia1": drawn[TOPVIA1] - drawn[MIM],
    }
    for name, region in derived.items():
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"),
                        {"SD": derived["pdiff"], "G": derived["pgate"], "tG": derived["poly"], "W": well})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"),
                        {"SD": derived["ndiff"], "G": derived["ngate"], "tG": derived["poly"], "W": derived["pwell"]})

    # Connect the diffusions, poly and wells up through the metal stack
    wiring = [drawn[layer] for layer in WIRING]
    wiring[WIRING.index(TOPVIA1)] = derived["topvia1"]
    conductors = [derived[name] for name in ("pdiff", "ndiff", "ntap", "ptap", "poly", "pwell")]
    for layer in [*conductors, well, drawn[CONT], *wiring]:
        l2n.connect(layer)
    for layer in conductors[:5]:
        l2n.connect(layer, drawn[CONT])
    l2n.connect(drawn[CONT], wiring[0])
    for lower, upper in zip(wiring, wiring[1:]):
        l2n.connect(lower, upper)
    l2n.connect(well, derived["ntap"])
    l2n.connect(derived["pwell"], derived["ptap"])
    for metal, index in ports.items():
        l2n.connect(wiring[WIRING.index(metal)], l2n.make_text_layer(index, f"ports {metal[0]}"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    labels = {net.name for net in circuit.each_net() if net.name}
    gates = [polygon for name in ("pgate", "ngate") for polygon in derived[name].each()]
    actives = list(activ.merged().each())

    # Place each finger at its gate, which the extractor puts at the device's origin
    fingers = []
    for device in circuit.each_device():
        centre = device.trans.disp
        point = db.Point(round(centre.x / layout.dbu), round(centre.y / layout.dbu))
        box = next(polygon.bbox() for polygon in gates if polygon.inside(point)).to_dtype(layout.dbu)
        active = next(index for index, polygon in enumerate(actives) if polygon.inside(point))
        nets = [device.net_for_terminal(name) for name in ("S", "G", "D")]
        source, gate_net, drain = (net.expanded_name() if net else "floating" for net in nets)
        fingers.append(Finger(device.device_class().name, gate_net, (source, drain), device.parameter("W"),
                              device.parameter("L"), centre.x, centre.y, box, active))
    return Cell(top.name, labels, fingers, units(fingers))


def units(fingers):
    """Runs of neighbouring fingers in one active area with the same gate net and size."""
    found = []
    ordered = sorted(fingers, key=lambda finger: (finger.active, round(finger.box.bottom, 3), finger.x))
    for _, run in itertools.groupby(ordered, key=lambda finger: (finger.active, round(finger.box.bottom, 3))):
        for _, same in itertools.groupby(run, key=lambda finger: (finger.gate, finger.size)):
            found.append(Unit(list(same)))
    return found


def resolve(expression, cell):
    """Nets that a net expression names in the cell."""
    if "|" in expression:
        return set().union(*(resolve(part.strip(), cell) for part in expression.split("|")))
    label, *steps = expression.split(">")
    if label not in cell.labels:
        raise MatchingError(f"no label {label} in cell {cell.name}")
    nets = {label}
    for kind in steps:
        if kind not in OFF_RAIL:
            raise MatchingError(f"'{expression}': cannot step across '{kind}'")
        far = set()
        for finger in cell.fingers:
            first, second = finger.diffusions
            if finger.kind == kind and first != second:
                far |= {second} if first in nets else {first} if second in nets else set()
        nets = far - set(RAILS) - nets
        if not nets:
            raise MatchingError(f"'{expression}' reaches no net")
    return nets


def parse(text, cell):
    clauses = {}
    for clause in filter(None, (part.strip() for part in text.split(","))):
        terminal, _, expression = clause.partition(" ")
        if terminal not in TERMINALS or not expression.strip():
            raise MatchingError(f"cannot read '{clause}'")
        clauses[terminal] = resolve(expression.strip(), cell)
    return clauses


def matches(finger, clauses):
    if "gate" in clauses and finger.gate not in clauses["gate"]:
        return False
    first, second = finger.diffusions
    source, drain = clauses.get("source"), clauses.get("drain")
    if source is None and drain is None:
        return True
    if source is None or drain is None:
        nets = source or drain
        return first in nets or second in nets
    return (first in source and second in drain) or (second in source and first in drain)


def split_net(finger, group, clauses):
    if group.split == "gate":
        return finger.gate
    other = "source" if group.split == "drain" else "drain"
    first, second = finger.diffusions
    return second if first in clauses[other] else first


def sides(group, cell):
    """The A and B fingers of a group, with the nets that tell them apart."""
    if group.split not in TERMINALS:
        raise MatchingError(f"cannot split on '{group.split}'")
    clauses = parse(group.select, cell)
    other = {"source": "drain", "drain": "source"}.get(group.split)
    if other and not (group.a or group.b) and other not in clauses:
        raise MatchingError(f"a split on {group.split} needs a {other} to tell the two diffusions apart")
    candidates = [finger for finger in cell.fingers
                  if finger.kind == group.kind and not finger.dummy and matches(finger, clauses)]
    if group.a or group.b:
        chosen = []
        for expression in (group.a, group.b):
            nets = resolve(expression, cell)
            side = dict(clauses, **{group.split: nets})
            chosen.append(([finger for finger in candidates if matches(finger, side)], sorted(nets)))
        return chosen
    nets = sorted({split_net(finger, group, clauses) for finger in candidates})
    if len(nets) != 2:
        raise MatchingError(f"{len(nets)} nets on the {group.split} ({' '.join(nets) or 'no devices'}), not two")
    return [([finger for finger in candidates if split_net(finger, group, clauses) == net], [net]) for net in nets]


def centroid(fingers):
    area = sum(finger.width * finger.length for finger in fingers)
    x = sum(finger.x * finger.width * finger.length for finger in fingers) / area
    y = sum(finger.y * finger.width * finger.length for finger in fingers) / area
    return x, y


def gate_pitch(fingers):
    return min(math.hypot(first.x - second.x, first.y - second.y)
               for first, second in itertools.combinations(fingers, 2))


def rows(group_units):
    """Group units in rows, by overlapping gate spans."""
    found = []
    for unit in sorted(group_units, key=lambda unit: unit.bottom):
        if found and unit.bottom < found[-1][1]:
            found[-1][1] = max(found[-1][1], unit.top)
            found[-1][2].append(unit)
        else:
            found.append([unit.bottom, unit.top, [unit]])
    return found


def check_ends(label, group_units, cell, size):
    problems = []
    for bottom, top, members in rows(group_units):
        row = sorted((unit for unit in cell.units if unit.bottom < top and unit.top > bottom), key=lambda unit: unit.x)
        positions = [row.index(unit) for unit in members]
        y = (bottom + top) / 2
        print(f"    row at y {y:.3f} um: {len(members)} units from x {row[min(positions)].x:.3f} "
              f"to {row[max(positions)].x:.3f} um")
        for end, index in (("left", min(positions) - 1), ("right", max(positions) + 1)):
            neighbour = row[index] if 0 <= index < len(row) else None
            if neighbour is not None and neighbour.dummy and neighbour.size == size:
                print(f"      {end} end: dummy {neighbour.describe()}")
                continue
            found = neighbour.describe() if neighbour else "nothing"
            print(f"      {end} end: {found}")
            problems.append(f"{label}: no dummy at the {end} end of the row at y {y:.3f} um (found {found})")
    return problems


def check(group, gds_dir):
    """Findings on one group, each naming it; prints what it reads and finds.

    Whatever keeps the check from running (a missing file, cell, label or side) raises MatchingError.
    """
    label = f"{group.cell} {group.name}"
    path = pathlib.Path(gds_dir) / f"{group.cell}.gds"
    print(f"matching: {label} in {path}")
    try:
        return findings(group, path, label)
    except MatchingError as error:
        raise MatchingError(f"{label}: {error}") from None


def findings(group, path, label):
    cell = extract(path, group.cell)
    count = {kind: sum(finger.kind == kind for finger in cell.fingers) for kind in OFF_RAIL}
    print(f"  {count['nmos']} nmos and {count['pmos']} pmos fingers in {len(cell.units)} units, "
          f"labels {' '.join(sorted(cell.labels)) or 'none'}")
    found = sides(group, cell)
    for name, (fingers, nets) in zip("AB", found):
        if not fingers:
            raise MatchingError(f"no {group.kind} devices on side {name} ({group.split} on {' '.join(nets)})")

    # Compare the sizes
    every = found[0][0] + found[1][0]
    group_units = [unit for unit in cell.units if all(finger in every for finger in unit.fingers)]
    sizes = {unit.size for unit in group_units}
    for name, (fingers, nets) in zip("AB", found):
        side_units = [unit for unit in group_units if unit.fingers[0] in fingers]
        x, y = centroid(fingers)
        first = fingers[0]
        print(f"  {name}: {group.split} on {' '.join(nets)}, {len(side_units)} units, {len(fingers)} fingers "
              f"W {first.width:g} L {first.length:g}, centroid ({x:.3f}, {y:.3f}) um")
    if len(sizes) != 1 or len(found[0][0]) != len(found[1][0]):
        shown = ", ".join(f"{count} x W {width:g} L {length:g}" for _, width, length, count in sorted(sizes))
        return [f"{label}: A has {len(found[0][0])} fingers and B {len(found[1][0])}, in units of {shown}"]

    # Compare the centroids
    problems = []
    (ax, ay), (bx, by) = centroid(found[0][0]), centroid(found[1][0])
    pitch = gate_pitch(every)
    tolerance = TOLERANCE_FRACTION * pitch
    distance = math.hypot(ax - bx, ay - by)
    print(f"  A - B: ({ax - bx:.3f}, {ay - by:.3f}) um, {distance:.3f} um apart; gate pitch {pitch:.3f} um, "
          f"tolerance {tolerance:.3f} um")
    if distance > tolerance:
        problems.append(f"{label}: centroids of A and B {distance:.3f} um apart (dx {ax - bx:.3f}, "
                        f"dy {ay - by:.3f}), beyond {tolerance:.3f} um")

    problems += check_ends(label, group_units, cell, sizes.pop())
    return problems


def main():
    parser = argparse.ArgumentParser(description="Compare the A and B centroids of matched groups in drawn GDS.")
    parser.add_argument("cells", nargs="*", help="cells of the table to check (default: all)")
    parser.add_argument("--gds", default="build/gds", help="folder of the GDS files")
    args = parser.parse_args()

    chosen = [group for group in GROUPS if not args.cells or group.cell in args.cells]
    unknown = set(args.cells) - {group.cell for group in GROUPS}
    failed = 0
    for cell in sorted(unknown):
        print(f"matching: no group of cell {cell} in the table", file=sys.stderr)
        failed += 1
    for group in chosen:
        try:
            problems = check(group, args.gds)
            listed = bool(problems and group.miss)
        except MatchingError as error:
            problems, listed = [f"cannot check {error}"], False
        for problem in problems:
            print(f"  FAIL {problem}")
        if listed:
            print(f"  listed miss: {group.miss}")
        print(f"  {'FAIL' if problems else 'PASS'} {group.cell} {group.name}")
        failed += bool(problems)
    print(f"matching: {failed} of {len(chosen) + len(unknown)} groups failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
