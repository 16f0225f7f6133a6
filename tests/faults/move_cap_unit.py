#!/usr/bin/env python3
"""Plants a deliberate test fault: two matched MIM units of one column exchange places.

python3 tests/faults/move_cap_unit.py IN.gds OUT.gds ROW COLUMN

The unit at row ROW and column COLUMN of the full grid (from 0 at the bottom
and at the left, dummies counted) moves one row pitch up and the unit above it
one row pitch down. A sideways exchange would short a unit's TopMetal2 stub
onto the other net's lane, so the units are exchanged within their column.
Each unit's window spans the column from gap centre to gap centre and the
row from the top of the bottom plate below it to the top of its own, and its
contents on every layer are clipped at the window's edges and moved. The
lanes and tracks cross both windows alike, so the copy stays connected.
"""

import sys

import gds_fault
from gds_fault import layout_check


def refuse(message):
    gds_fault.refuse("move_cap_unit", message)


def plate_top(ex, unit, column):
    """Top of the Metal5 under a unit, within its column window."""
    db = layout_check.db
    metal5 = ex.layer["metal5"].merged() & db.Region(column)
    plate = metal5.interacting(db.Region(unit.polygon))
    if plate.is_empty():
        refuse(f"unit at {unit.box} has no Metal5 bottom plate")
    return plate.bbox().top


def edges(window):
    """Strips one database unit wide just inside each edge of a window."""
    db = layout_check.db
    left, bottom, right, top = window.left, window.bottom, window.right, window.top
    return {"left": db.Box(left, bottom, left + 1, top), "right": db.Box(right - 1, bottom, right, top),
            "bottom": db.Box(left, bottom, right, bottom + 1), "top": db.Box(left, top - 1, right, top)}


def main(arguments):
    if len(arguments) != 4 or not arguments[2].isdigit() or not arguments[3].isdigit():
        print("usage: python3 tests/faults/move_cap_unit.py IN.gds OUT.gds ROW COLUMN", file=sys.stderr)
        return 2
    source, target, row, column = arguments[0], arguments[1], int(arguments[2]), int(arguments[3])
    layout, cell = gds_fault.open_cell("move_cap_unit", source)
    db = layout_check.db

    # the grid and the two units
    result = layout_check.analyse(layout, cell)
    mims = [unit for unit in result.units if unit.kind == "mim"]
    if not mims:
        refuse(f"{cell.name} has no MIM units")
    rows, columns = layout_check.lines(mims, "y"), layout_check.lines(mims, "x")
    if not 1 <= row < len(rows) - 1:
        refuse(f"{cell.name} has {len(rows)} rows, row {row} has no row below it and one above it")
    if not 1 <= column < len(columns) - 1:
        refuse(f"{cell.name} has {len(columns)} columns, column {column} has no neighbour on both sides")

    def at(r, c):
        found = [unit for unit in rows[r] if any(unit is other for other in columns[c])]
        if len(found) != 1:
            refuse(f"the grid of {cell.name} has {len(found)} units at row {r}, column {c}")
        return found[0]

    below, lower, upper = at(row - 1, column), at(row, column), at(row + 1, column)
    if lower.group in (None, "dummy") or upper.group in (None, "dummy"):
        refuse(f"the units at rows {row} and {row + 1} of column {column} are not both matched "
               f"({lower.group}, {upper.group})")
    if lower.group == upper.group:
        refuse(f"the units at rows {row} and {row + 1} of column {column} both belong to {lower.group}, "
               "so exchanging them would plant nothing")

    # windows from gap centre to gap centre, and from plate top to plate top
    left = (at(row, column - 1).box.right + lower.box.left) // 2
    right = (lower.box.right + at(row, column + 1).box.left) // 2
    span = db.Box(left, cell.bbox().bottom, right, cell.bbox().top)
    ex = layout_check.Extraction(layout, cell)
    levels = [plate_top(ex, unit, span) for unit in (below, lower, upper)]
    step = levels[1] - levels[0]
    if levels[2] - levels[1] != step:
        refuse(f"the windows of rows {row} and {row + 1} differ in height ({step} and {levels[2] - levels[1]} dbu)")
    windows = [db.Box(left, levels[0], right, levels[1]), db.Box(left, levels[1], right, levels[2])]

    # whatever crosses a window's edge must look the same in both, or the copy would lose a connection
    layers = [layer for layer in layout.layer_indexes()]
    for layer in layers:
        region = db.Region(cell.shapes(layer))
        for side, strip in edges(windows[0]).items():
            other = edges(windows[1])[side]
            if not ((region & db.Region(strip)).moved(0, step) ^ (region & db.Region(other))).is_empty():
                refuse(f"the windows differ at their {side} edges on layer {layout.get_info(layer)}")

    # the two windows' contents exchanged
    moved = 0
    areas = db.Region(windows[0]) + db.Region(windows[1])
    for layer in layers:
        shapes = cell.shapes(layer)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            point = db.Point(shape.text.x, shape.text.y)
            for window, shift in zip(windows, (step, -step)):
                if window.contains(point):
                    shape.transform(db.Trans(db.Vector(0, shift)))
                    moved += 1
                    break
        touched = [shape for shape in shapes.each_overlapping(windows[0] + windows[1]) if not shape.is_text()]
        if not touched:
            continue
        region = db.Region()
        for shape in touched:
            region.insert(shape.polygon)
        swapped = (region - areas) + (region & db.Region(windows[0])).moved(0, step) \
            + (region & db.Region(windows[1])).moved(0, -step)
        for shape in touched:
            shapes.erase(shape)
        shapes.insert(swapped.merged())
        moved += len(touched)

    layout.write(target)
    print(f"move_cap_unit: {cell.name} column {column}: units of rows {row} ({lower.group}) and {row + 1} "
          f"({upper.group}) exchanged, {moved} shapes clipped and moved by {step} dbu")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
