"""Add EXTBlock over every rppd of a GDS written by Magic, in place."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# Magic's output style leaves EXTBlock out, and without it the rppd is no device.
# It covers the whole poly, heads included, with rule Rppd.d's 0.18 um and a little more.
MARGIN_UM = 0.2


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(*GATPOLY)
    res = layout.find_layer(*POLYRES)
    if poly is None or res is None:
        return 0
    block = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(res))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cover = (heads + bodies).merged().sized(margin)
        cell.shapes(block).insert(cover)
        count += cover.count()
    layout.write(path)
    return count


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: add_extblock.py CELL.gds")
    add_extblock(argv[1])


if __name__ == "__main__":
    main(sys.argv)
