#!/usr/bin/env python3
"""Plants a deliberate test fault: two neighbouring units of one row exchange places.

python3 tests/faults/move_unit.py IN.gds OUT.gds ROW INDEX

Unit INDEX of row ROW (from 0 at the left and at the bottom, dummies counted)
moves one pitch right and its right-hand neighbour one pitch left. Each unit
carries every shape below Metal2 that lies wholly in its column window, and the
Metal2 tracks stay, so the copy is connected as before but has a wrong pattern.
"""

import sys

import gds_fault
from gds_fault import layout_check

# layers from Metal2 up stay where they are
FIXED = {layout_check.LAYERS[name][0] for name in layout_check.STACK[layout_check.STACK.index("metal2"):]}


def refuse(message):
    gds_fault.refuse("move_unit", message)


def corners(box):
    return box.left, box.bottom, box.right, box.top


def local_extent(low, unit):
    """Box of the unit and of the shapes wired to its terminals below Metal2."""
    extent = unit.box
    circuit = low.l2n.netlist().top_circuit()
    layers = [low.diff, low.poly] + [low.layer[name] for name in ("cont", "metal1", "via1")]
    for terminal in unit.terminals:
        if terminal is None:
            continue
        net = circuit.net_by_cluster_id(terminal)
        for region in layers:
            shapes = low.l2n.shapes_of_net(net, region, True)
            if not shapes.is_empty():
                extent += shapes.bbox()
    return extent


def main(arguments):
    if len(arguments) != 4 or not arguments[2].isdigit() or not arguments[3].isdigit():
        print("usage: python3 tests/faults/move_unit.py IN.gds OUT.gds ROW INDEX", file=sys.stderr)
        return 2
    source, target, row_index, index = arguments[0], arguments[1], int(arguments[2]), int(arguments[3])
    layout, cell = gds_fault.open_cell("move_unit", source)
    db = layout_check.db

    # the two units and their groups
    result = layout_check.analyse(layout, cell)
    if any(unit.kind == "mim" for unit in result.units):
        refuse(f"{cell.name} is a MIM array, whose units move_cap_unit.py exchanges within a column")
    if result.axis != "x":
        refuse(f"the rows of {cell.name} run along {result.axis}, and units are moved along x only")
    if row_index >= len(result.rows):
        refuse(f"{cell.name} has {len(result.rows)} row{'s' if len(result.rows) != 1 else ''}, no row {row_index}")
    row = result.rows[row_index]
    if index + 1 >= len(row):
        refuse(f"row {row_index} of {cell.name} has {len(row)} units, unit {index} has no right-hand neighbour")
    left, right = row[index], row[index + 1]
    if left.group is None or right.group is None:
        refuse(f"the groups of units {index} and {index + 1} are unknown ({'; '.join(result.problems)})")
    if left.group == right.group:
        refuse(f"units {index} and {index + 1} of row {row_index} both belong to {left.group}, "
               "so exchanging them would plant nothing")
    if left.box.width() != right.box.width():
        refuse(f"units {index} and {index + 1} of row {row_index} differ in width")
    step = right.box.left - left.box.left

    # column windows: x between the midpoints to the neighbours, y over the row's own wiring
    low = layout_check.Extraction(layout, cell, top="via1")
    low_units = {corners(unit.box): unit for finder in layout_check.FINDERS for unit in finder(low)}
    extents = [local_extent(low, low_units[corners(unit.box)]) for unit in row]
    # height from the two moving units alone, so that the dummies' ring straps stay
    moving = extents[index:index + 2]
    bottom = min(extent.bottom for extent in moving)
    top = max(extent.top for extent in moving)
    middles = [(a.box.left + a.box.right + b.box.left + b.box.right) // 4 for a, b in zip(row, row[1:])]
    edges = [middles[0] - step] + middles + [middles[-1] + step]
    moves = []
    for position, shift in ((index, step), (index + 1, -step)):
        window = db.Box(edges[position], bottom, edges[position + 1], top)
        if not extents[position].inside(window):
            refuse(f"unit {position} of row {row_index} is wired outside its column window {window}")
        for layer in layout.layer_indexes():
            if layout.get_info(layer).layer in FIXED:
                continue
            for shape in cell.shapes(layer).each():
                if shape.bbox().inside(window):
                    moves.append((shape, shift))

    for shape, shift in moves:
        shape.transform(db.Trans(db.Vector(shift, 0)))
    layout.write(target)
    print(f"move_unit: {cell.name} row {row_index}: units {index} ({left.group}) and {index + 1} "
          f"({right.group}) exchanged, {len(moves)} shapes moved by {step} dbu")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
