"""python3 lib/extblock.py CELL.gds: adds EXTBlock (111/0) over the rppd strips, which Magic leaves out."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    dbu = layout.dbu
    changed = False
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY))) + bodies
        strips = poly.merged().interacting(bodies)

        # Rppd.d encloses every strip by 0.18 um; gaps under EXTB.b's 0.31 um are closed
        half_space = round(SPACE_UM / 2 / dbu)
        block = strips.sized(round(ENCLOSURE_UM / dbu)).sized(half_space).sized(-half_space)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
        changed = True
    if changed:
        layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 lib/extblock.py CELL.gds")
    add_extblock(sys.argv[1])
