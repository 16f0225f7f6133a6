#!/usr/bin/env python3
"""Layout check of the VELTA cells: common centroid, end dummies or a dummy ring, and a closed guard ring."""

import math
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

try:
    import klayout.db as db
    IMPORT_ERROR = None
except ImportError as error:
    db = None
    IMPORT_ERROR = error

LIMIT_NM = 5
GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "salblock": (28, 0), "nwell": (31, 0), "polyres": (128, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0),
    "topmetal2": (134, 0), "mim": (36, 0), "vmim": (129, 0),
}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
         "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2"]
LABELS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3"}
SIDES = {"x": ("left", "right"), "y": ("bottom", "top")}
ACROSS = {"x": "y", "y": "x"}


@dataclass
class Unit:
    kind: str
    polygon: object
    terminals: list
    problem: str = ""
    group: str = None
    # axis of the current, and the nets at its low and high ends
    direction: str = None
    ends: tuple = ()

    @property
    def box(self):
        return self.polygon.bbox()

    @property
    def row_axis(self):
        # MOS fingers are placed along their channel, rppd strips side by side
        if self.direction is None or self.kind != "rppd":
            return self.direction
        return ACROSS[self.direction]

    def centre(self):
        box = self.box
        return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)


@dataclass
class Analysis:
    dbu: Fraction
    units: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    axis: str = "x"
    groups: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    def at(self, box):
        x, y = Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)
        return f"({um(x * self.dbu)}, {um(y * self.dbu)}) um"

    def where(self, unit):
        return f"unit at {self.at(unit.box)}"


def span(box, axis):
    return (box.left, box.right) if axis == "x" else (box.bottom, box.top)


def usual(values):
    """The most common value, the first one seen among equals."""
    return Counter(values).most_common(1)[0][0]


def um(value):
    return f"{float(value):.3f}".rstrip("0").rstrip(".")


def nm(value):
    if value.denominator == 1:
        return str(value.numerator)
    return f"{float(value):.3f}".rstrip("0").rstrip(".")


def distance(offsets):
    """The straight-line distance of x and y offsets, exact where it is rational."""
    square = offsets["x"] ** 2 + offsets["y"] ** 2
    root = Fraction(math.isqrt(square.numerator), math.isqrt(square.denominator))
    return root if root ** 2 == square else Fraction(math.sqrt(square))


def too_far(offsets):
    """Whether centroids with these x and y offsets in nm lie more than the limit apart."""
    return offsets["x"] ** 2 + offsets["y"] ** 2 > LIMIT_NM ** 2


def inner_point(polygon):
    # the vertex mean of a convex piece lies inside it
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


class Extraction:
    """Nets of one flattened cell, conductors from diffusion and poly up to `top`."""

    def __init__(self, layout, cell, top="topmetal2"):
        cell.flatten(False)
        self.dbu = Fraction(str(layout.dbu))
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layer = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            self.layer[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)

        # units and wires
        activ, gatpoly = self.layer["activ"], self.layer["gatpoly"]
        self.gates = (activ & gatpoly).merged()
        # Magic writes no GatPoly under a resistor body, so the body is found from its markers
        self.bodies = (self.layer["polyres"] & self.layer["salblock"]).merged().interacting(gatpoly)
        self.diff = activ - gatpoly
        self.poly = gatpoly - self.bodies
        self.l2n.register(self.diff, "diff")
        self.l2n.register(self.poly, "poly")
        self.diff_pieces = self.diff.merged()
        self.poly_pieces = self.poly.merged()

        # connections
        stack = STACK[:STACK.index(top) + 1]
        for conductor in [self.diff, self.poly] + [self.layer[name] for name in ["cont"] + stack]:
            self.l2n.connect(conductor)
        for wire in (self.diff, self.poly, self.layer["metal1"]):
            self.l2n.connect(self.layer["cont"], wire)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.layer[lower], self.layer[upper])

        # the MIM top plate reaches TopMetal1 through Vmim only, never the Metal5 below it
        if "topmetal1" in stack:
            mim, vmim = self.layer["mim"], self.layer["vmim"]
            self.l2n.connect(mim)
            self.l2n.connect(vmim)
            self.l2n.connect(mim, vmim)
            self.l2n.connect(vmim, self.layer["topmetal1"])
        self.mims = self.layer["mim"].merged()
        self.l2n.extract_netlist()

    def net(self, region, point):
        found = self.l2n.probe_net(region, point)
        return found.cluster_id if found is not None else None


# unit finders, one per device kind
def mos_units(ex):
    units = []
    for gate in ex.gates.each():
        sides = list(ex.diff_pieces.interacting(db.Region(gate)).each())
        nets = [ex.net(ex.diff, inner_point(side)) for side in sides]
        kind = "nmos" if ex.layer["nwell"].interacting(db.Region(gate)).is_empty() else "pmos"
        unit = Unit(kind, gate, [ex.net(ex.poly, inner_point(gate))] + nets)
        place_ends(unit, sides, nets, "source/drain regions")
        units.append(unit)
    return units


def rppd_units(ex):
    units = []
    for body in ex.bodies.each():
        ends = list(ex.poly_pieces.interacting(db.Region(body)).each())
        unit = Unit("rppd", body, [ex.net(ex.poly, inner_point(end)) for end in ends])
        place_ends(unit, ends, unit.terminals, "poly ends")
        units.append(unit)
    return units


def mim_units(ex):
    units = []
    for mim in ex.mims.each():
        point = inner_point(mim)
        unit = Unit("mim", mim, [ex.net(ex.layer["mim"], point), ex.net(ex.layer["metal5"], point)])
        if unit.terminals[1] is None:
            unit.problem = "has no Metal5 bottom plate under it"
        units.append(unit)
    return units


def place_ends(unit, pieces, nets, name):
    """Sets the unit's direction and its nets from the low end to the high end, or its problem."""
    if len(pieces) != 2:
        unit.problem = f"has {len(pieces)} {name}"
        return
    box = unit.box
    sides = []
    for piece in pieces:
        other = piece.bbox()
        sides.append("left" if other.right <= box.left else "right" if other.left >= box.right else
                     "bottom" if other.top <= box.bottom else "top" if other.bottom >= box.top else "")
    for axis, pair in SIDES.items():
        if sorted(sides) == list(pair):
            unit.direction = axis
            unit.ends = tuple(net for _, net in sorted(zip(sides, nets), key=lambda item: item[0]))
            return
    unit.problem = f"has its {name} on sides that are not opposite"


FINDERS = (mos_units, rppd_units, mim_units)


def find_ring(ex):
    """Tap Activ: diffusion beside no gate and with contacts."""
    return ex.diff_pieces.not_interacting(ex.gates).interacting(ex.layer["cont"])


def port_labels(layout, cell, ex, problems):
    """Port names by net, or None where neither text layer holds a label."""
    names = defaultdict(set)
    texts = []
    for (number, datatype), metal in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts += [(text, metal) for text in db.Texts(cell.begin_shapes_rec(index)).each()]
    if not texts:
        return None
    for text, metal in texts:
        net = ex.net(ex.layer[metal], db.Point(text.x, text.y))
        if net is None:
            problems.append(f"label {text.string} is not on {metal.capitalize()}")
        else:
            names[net].add(text.string)
    for labels in names.values():
        if len(labels) > 1:
            problems.append(f"ports {' and '.join(sorted(labels))} are shorted")
    for name in sorted(set().union(*names.values())):
        count = sum(name in labels for labels in names.values())
        if count > 1:
            problems.append(f"port {name} is on {count} unconnected nets")
    return names


def analyse(layout, cell):
    ex = Extraction(layout, cell)
    result = Analysis(ex.dbu)
    problems = result.problems
    units = [unit for finder in FINDERS for unit in finder(ex)]
    result.units = units = sorted(units, key=lambda unit: (unit.box.bottom, unit.box.left))
    ring = find_ring(ex)
    if not units:
        problems.append("no units found (no gate region or resistor body)")
    if ring.is_empty():
        problems.append("no guard ring found (no tap Activ with Cont)")
    if problems:
        return result
    for unit in units:
        if unit.problem:
            problems.append(f"{result.where(unit)} {unit.problem}")

    labels = port_labels(layout, cell, ex, problems)
    if labels is None:
        # only the text layers of the metals the cell draws are named
        searched = [spec for spec, metal in LABELS.items() if not ex.layer[metal].is_empty()] or list(LABELS)
        metals = [LABELS[spec].capitalize() for spec in searched]
        metals = f"{', '.join(metals[:-1])} or {metals[-1]}" if len(metals) > 1 else metals[0]
        layers = ", ".join(f"{number}/{datatype}" for number, datatype in searched)
        problems.append(f"no port labels on {metals} text layers {layers}")
        return result

    # nets joined through the bodies of resistor units that are not dummies
    ring_nets = {ex.net(ex.diff, inner_point(piece)) for piece in ring.each()}
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for unit in units:
        if all(net in ring_nets for net in unit.terminals):
            unit.group = "dummy"
        elif unit.kind == "rppd" and len(unit.terminals) == 2:
            parent[root(unit.terminals[0])] = root(unit.terminals[1])
    reached = defaultdict(set)
    for net, names in labels.items():
        reached[root(net)] |= names

    # groups by the set of ports a unit reaches
    keys = defaultdict(list)
    for unit in units:
        if unit.group == "dummy":
            continue
        if any(net in ring_nets for net in unit.terminals):
            problems.append(f"{result.where(unit)} has a terminal on the ring and one off it")
        elif not all(reached[root(net)] for net in unit.terminals):
            problems.append(f"{result.where(unit)} has a terminal that reaches no port")
        else:
            keys[frozenset().union(*(reached[root(net)] for net in unit.terminals))].append(unit)
    ranked = sorted(keys, key=lambda key: (-len(keys[key]), sorted(key)))
    if len(ranked) < 2:
        problems.append(f"{len(ranked)} group{'' if ranked else 's'} of matched units where two are expected")
    else:
        first, second = ranked[:2]
        own = {first: first - second or first, second: second - first or second}
        for key in (first, second):
            name = "/".join(sorted(own[key]))
            result.groups[name] = keys[key]
            for unit in keys[key]:
                unit.group = name
        for key in ranked[2:]:
            places = ", ".join(result.where(unit) for unit in keys[key])
            single = len(keys[key]) == 1
            if key & own[first] and key & own[second]:
                verb = "reaches" if single else "reach"
                problems.append(f"{places} {verb} both {' and '.join(sorted(result.groups))}")
            else:
                verb = "forms" if single else "form"
                problems.append(f"{places} {verb} a third group ({' '.join(sorted(key))})")

    def label(net):
        return "/".join(sorted(reached[root(net)]))

    check_turns(result, label)

    # a unit outside the ring is reported there, and left out of the rows and the grid
    guard, hole, ring_problems = guard_ring(ring, result)
    held = [unit for unit in units if hole is None or inside(unit.polygon, hole)]
    check_rows(result, [unit for unit in held if unit.kind != "mim"])
    check_grid(result, [unit for unit in held if unit.kind == "mim"])

    # matched units are drawn alike
    for kind in sorted({unit.kind for unit in units}):
        sizes = sorted({(unit.box.width(), unit.box.height()) for unit in units if unit.kind == kind})
        if len(sizes) > 1:
            scale = result.dbu * 1000
            text = ", ".join(f"{nm(w * scale)}x{nm(h * scale)}" for w, h in sizes)
            problems.append(f"{kind} units differ in size ({text} nm)")
    for unit in units:
        if unit.polygon.area() != unit.box.area():
            problems.append(f"{result.where(unit)} is not a rectangle")

    problems += ring_problems
    check_ring_type(ex, guard, result)
    return result


def check_turns(result, label):
    """Units of one kind run the same way, and matched MOS units hold their nets on the same sides."""
    problems = result.problems
    directions = {}
    for kind in sorted({unit.kind for unit in result.units}):
        units = [unit for unit in result.units if unit.kind == kind and unit.direction]
        directions[kind] = usual(unit.direction for unit in units) if units else None
        for unit in units:
            if unit.direction != directions[kind]:
                problems.append(f"{result.where(unit)} is turned 90 degrees against the other {kind} units")

    # the net both groups share on one side, then each group alike; a tie goes to the first group
    names = sorted(result.groups)
    matched = [unit for name in names for unit in result.groups[name]
               if unit.kind != "rppd" and unit.direction and unit.direction == directions[unit.kind]]
    held = [set().union(*(unit.ends for unit in matched if unit.group == name)) for name in names]
    mirrored = set()
    for net in sorted(set.intersection(*held)) if held else []:
        holders = [unit for unit in matched if net in unit.ends]
        side = usual(unit.ends.index(net) for unit in holders)
        for unit in holders:
            if unit.ends.index(net) != side and id(unit) not in mirrored:
                sides = SIDES[unit.direction]
                problems.append(f"{result.where(unit)} holds {label(net)} on the {sides[1 - side]} of its gate,"
                                f" the other matched units on the {sides[side]}")
                mirrored.add(id(unit))
    for name in names:
        rest = [unit for unit in matched if unit.group == name and id(unit) not in mirrored]
        arrangement = usual(unit.ends for unit in rest) if rest else None
        for unit in rest:
            if unit.ends != arrangement:
                problems.append(f"{result.where(unit)} is mirrored against the other {name} units")


def lines(units, axis):
    """Units in rows or columns by overlapping extent along `axis`, from the low end."""
    found = []
    for unit in sorted(units, key=lambda unit: span(unit.box, axis)):
        low, high = span(unit.box, axis)
        if found and low < found[-1][0]:
            found[-1][0] = max(found[-1][0], high)
            found[-1][1].append(unit)
        else:
            found.append([high, [unit]])
    return [line for _, line in found]


def check_rows(result, units):
    """Rows along the units' own axis, each with a dummy at both ends, on one line and at one pitch."""
    problems = result.problems
    scale = result.dbu * 1000
    axes = [unit.row_axis for unit in units if unit.row_axis]
    result.axis = axis = usual(axes) if axes else "x"
    across = ACROSS[axis]

    # rows by overlapping extent across the axis
    result.rows = [sorted(row, key=lambda unit: sum(span(unit.box, axis))) for row in lines(units, across)]

    for number, row in enumerate(result.rows):
        for end, unit in zip(SIDES[axis], (row[0], row[-1])):
            if unit.group != "dummy":
                problems.append(f"row {number} has no dummy at its {end} end ({result.where(unit)})")

        # units of the row's own size on its line
        low, high = usual(span(unit.box, across) for unit in row)
        for unit in row:
            start, stop = span(unit.box, across)
            if stop - start == high - low and start != low:
                problems.append(f"{result.where(unit)} is off its row by {nm(abs(start - low) * scale)} nm")

        # one pitch from each unit to the next, with centres doubled to stay whole
        centres = [sum(span(unit.box, axis)) for unit in row]
        steps = Counter(b - a for a, b in zip(centres, centres[1:]))
        if steps:
            pitch = min(steps, key=lambda step: (-steps[step], step))
            offsets = [centre - k * pitch for k, centre in enumerate(centres)]
            anchor = usual(offsets)
            for unit, offset in zip(row, offsets):
                if offset != anchor:
                    off = Fraction(abs(offset - anchor), 2) * scale
                    problems.append(f"{result.where(unit)} is off the row's pitch by {nm(off)} nm")


def lattice(positions):
    """The pitch and offset that put the most positions on a regular lattice, and each one's offset."""
    steps = sorted({b - a for a, b in zip(positions, positions[1:])})
    if not steps:
        return positions[0], list(positions)
    best = None
    for step in steps:
        offsets = [position - k * step for k, position in enumerate(positions)]
        anchor = usual(offsets)
        # the most positions on the lattice, then the smallest pitch
        score = (offsets.count(anchor), -step)
        if best is None or score > best[0]:
            best = score, anchor, offsets
    return best[1], best[2]


def check_grid(result, units):
    """MIM units on one full grid of one pitch in x and in y, with a complete ring of dummies round it."""
    if not units:
        return
    problems = result.problems
    scale = result.dbu * 1000
    columns, rows = lines(units, "x"), lines(units, "y")
    if not result.rows:
        result.rows = [sorted(row, key=lambda unit: unit.box.left) for row in rows]

    # each unit on its column's and its row's centre line, with centres doubled to stay whole
    centres = {}
    for name, axis, found in (("column", "x", columns), ("row", "y", rows)):
        centres[axis] = []
        for line in found:
            middle = usual(sum(span(unit.box, axis)) for unit in line)
            centres[axis].append(middle)
            for unit in line:
                off = sum(span(unit.box, axis)) - middle
                if off:
                    problems.append(f"{result.where(unit)} is off its {name} by {nm(Fraction(abs(off), 2) * scale)} nm")

    # one pitch in x and one in y
    for name, axis in (("column", "x"), ("row", "y")):
        anchor, offsets = lattice(centres[axis])
        for k, (centre, offset) in enumerate(zip(centres[axis], offsets)):
            if offset != anchor:
                problems.append(f"{name} {k} (at {axis} = {um(Fraction(centre, 2) * result.dbu)} um) is off the"
                                f" grid's pitch by {nm(Fraction(abs(offset - anchor), 2) * scale)} nm")

    # every place of the grid holds one unit, dummies on the border and only there
    place = {}
    for c, column in enumerate(columns):
        for unit in column:
            place.setdefault(id(unit), [None, c])
    for r, row in enumerate(rows):
        for unit in row:
            place[id(unit)][0] = r
    last_row, last_column = len(rows) - 1, len(columns) - 1
    for r in range(len(rows)):
        for c in range(len(columns)):
            border = r in (0, last_row) or c in (0, last_column)
            held = [unit for unit in rows[r] if place[id(unit)] == [r, c]]
            if not held:
                x, y = Fraction(centres["x"][c], 2), Fraction(centres["y"][r], 2)
                where = f"({um(x * result.dbu)}, {um(y * result.dbu)}) um"
                problems.append(f"the {'dummy ring' if border else 'grid'} has no unit at {where}")
            if len(held) > 1:
                problems.append(f"{len(held)} units share the grid place of {result.where(held[0])}")
            for unit in held:
                if border and unit.group != "dummy":
                    problems.append(f"{result.where(unit)} on the border of the grid is not a dummy")
                elif not border and unit.group == "dummy":
                    problems.append(f"{result.where(unit)} inside the dummy ring is a dummy")


def guard_ring(ring, result):
    """The innermost closed tap loop around every unit and its hole, and the ring's problems."""
    units = result.units
    pieces = list(ring.merged().each())
    loops = [(piece, db.Region(db.Polygon(list(piece.each_point_hole(index)))))
             for piece in pieces for index in range(piece.holes())]

    around = [(piece, hole) for piece, hole in loops if all(inside(unit.polygon, hole) for unit in units)]
    if around:
        piece, hole = min(around, key=lambda loop: loop[1].area())
        return db.Region(piece), hole, [f"tap Activ at {result.at(other.bbox())} lies inside the guard ring"
                                        for other in pieces if other != piece and inside(other, hole)]
    if not loops:
        if len(pieces) > 1:
            return ring, None, [f"guard ring is in {len(pieces)} pieces"]
        return ring, None, ["guard ring has a gap (it is not a closed loop)"]

    # no loop holds every unit: the one around most
    def held(loop):
        return sum(inside(unit.polygon, loop[1]) for unit in units), -loop[1].area()

    piece, hole = max(loops, key=held)
    if piece.holes() > 1:
        return db.Region(piece), hole, [f"guard ring has {piece.holes()} holes"]
    return db.Region(piece), hole, [f"{result.where(unit)} lies outside the guard ring"
                                    for unit in units if not inside(unit.polygon, hole)]


def inside(polygon, hole):
    return not db.Region(polygon).inside(hole).is_empty()


def check_ring_type(ex, ring, result):
    problems = result.problems

    # ptap under pSD for NMOS and passives, ntap in the n-well for PMOS
    if (ring - ex.layer["nwell"]).is_empty():
        kind = "ntap"
        if not (ring & ex.layer["psd"]).is_empty():
            problems.append("ntap guard ring is partly under pSD")
    else:
        kind = "ptap"
        if not (ring - ex.layer["psd"]).is_empty():
            problems.append("guard ring is neither ptap (under pSD) nor ntap (in the n-well)")
    for device in sorted({unit.kind for unit in result.units}):
        wanted = "ntap" if device == "pmos" else "ptap"
        if wanted != kind:
            problems.append(f"{device} units sit in a {kind} guard ring")


def centroids(result):
    """The names of the two groups and the offsets of their centroids in x and y, in nm."""
    (name_a, units_a), (name_b, units_b) = sorted(result.groups.items())
    scale = result.dbu * 1000
    offsets = {}
    for axis, name in enumerate("xy"):
        means = [sum(unit.centre()[axis] for unit in group) / len(group) for group in (units_a, units_b)]
        offsets[name] = abs(means[0] - means[1]) * scale
    return name_a, name_b, offsets


def check_cell(layout, cell):
    result = analyse(layout, cell)
    problems = result.problems
    summary = ""
    if len(result.groups) == 2:
        name_a, name_b, offsets = centroids(result)
        apart = (f"centroids of {name_a} and {name_b} differ by {nm(distance(offsets))} nm,"
                 f" {nm(offsets['x'])} in x and {nm(offsets['y'])} in y")
        if too_far(offsets):
            problems.insert(0, f"{apart} (limit {LIMIT_NM} nm)")
        rows = len(result.rows)
        summary = f"{apart}, {len(result.units)} units in {rows} row{'s' if rows > 1 else ''}, ring closed"
    if problems:
        return False, f"{cell.name}: FAIL, {'; '.join(problems)}"
    return True, f"{cell.name}: pass, {summary}"


def first_line(error):
    text = str(error).strip()
    return f"{type(error).__name__}: {text.splitlines()[0]}" if text else type(error).__name__


def read_gds(path):
    """The layout, or None and the reason it cannot be read."""
    file = Path(path)
    if not file.exists():
        return None, "no such file"
    if not file.is_file():
        return None, "not a file"
    try:
        with open(file, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        return None, f"cannot open ({first_line(error)})"
    if not header:
        return None, "empty file"
    if header != GDS_HEADER:
        return None, "not a GDS file"
    layout = db.Layout()
    options = db.LoadLayoutOptions()
    # the reader's warnings would go to stdout between the result lines
    options.warn_level = 0
    try:
        layout.read(str(file), options)
    except Exception as error:
        return None, f"cannot read GDS ({first_line(error)})"
    if not list(layout.top_cells()):
        return None, "no cells"
    return layout, ""


def check_file(path):
    layout, reason = read_gds(path)
    if layout is None:
        return [(False, f"{path}: FAIL, {reason}")]
    lines = []
    for cell in list(layout.top_cells()):
        try:
            lines.append(check_cell(layout, cell))
        except Exception as error:
            # any crash is reported as a failure of its cell, never as a traceback
            lines.append((False, f"{cell.name}: FAIL, check crashed ({first_line(error)})"))
    return lines


def main(arguments):
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print("usage: python3 check/layout.py GDS [GDS ...]", file=sys.stderr)
        return 2
    if db is None:
        for path in arguments:
            print(f"{path}: FAIL, klayout.db cannot be imported ({IMPORT_ERROR})")
        return 1
    failed = False
    for path in arguments:
        for ok, line in check_file(path):
            print(line)
            failed |= not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
