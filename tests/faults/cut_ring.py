#!/usr/bin/env python3
"""Plants a deliberate test fault: a gap of about 1 um across the guard ring.

python3 tests/faults/cut_ring.py IN.gds OUT.gds

The gap is cut on the right-hand side of the ring, half way up, through the tap
Activ, Metal1 and its pins, pSD and the substrate marker. To keep the copy clean
in the kit's DRC apart from the gap itself, pSD stops short of the cut faces by
its enclosure of Activ (pSD.c1, 0.03 um), and Contacts and Via1 cuts are removed
whole where they lie within their enclosure of the gap (Cnt.c, 0.07 um, and
V1.c1, 0.05 um).
"""

import sys

import gds_fault
from gds_fault import layout_check

GAP = 1000
MARGIN = 200
# how far each layer's cut reaches beyond the gap in y, in nm
TRIMMED = {(1, 0): 0, (8, 0): 0, (8, 2): 0, (14, 0): -30, (40, 0): 0}
REMOVED = {(6, 0): 70, (19, 0): 50}


def refuse(message):
    gds_fault.refuse("cut_ring", message)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 tests/faults/cut_ring.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = arguments
    layout, cell = gds_fault.open_cell("cut_ring", source)
    db = layout_check.db

    # the ring's right-hand side, half way up
    ex = layout_check.Extraction(layout, cell)
    pieces = list(layout_check.find_ring(ex).merged().each())
    if len(pieces) != 1 or pieces[0].holes() != 1:
        refuse(f"{cell.name} has no closed guard ring to cut")
    ring = pieces[0].bbox()
    hole = db.Polygon(list(pieces[0].each_point_hole(0))).bbox()
    middle = (ring.bottom + ring.top) // 2
    gap = db.Box(hole.right - MARGIN, middle - GAP // 2, ring.right + MARGIN, middle + GAP // 2)
    if not (ex.gates + ex.bodies + ex.mims).interacting(db.Region(gap)).is_empty():
        refuse(f"the gap {gap} would cut into a unit of {cell.name}")

    for spec, reach in {**TRIMMED, **REMOVED}.items():
        layer = layout.find_layer(*spec)
        if layer is None:
            continue
        shapes = cell.shapes(layer)
        cut = gap.enlarged(0, reach)
        hit = [shape for shape in shapes.each_overlapping(cut) if not shape.is_text()]
        for shape in hit:
            polygon = shape.polygon
            shapes.erase(shape)
            if spec in TRIMMED:
                shapes.insert(db.Region(polygon) - db.Region(cut))
    layout.write(target)
    print(f"cut_ring: {cell.name}: ring cut across {gap}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
