"""Latch-up rule LU.b on a drawn cell, for each part of the diffusion: N+Activ outside
NWell within 20 um of a substrate tie (pSD Activ outside NWell)."""
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as db

from .wave import MeasError

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
LU_B_UM = 20.0
# the disc drawn inside the circle, so that a point is never taken as nearer than it is
DISC_POINTS = 64


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _disc(radius_dbu):
    pts = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISC_POINTS)),
                    round(radius_dbu * math.sin(2 * math.pi * k / DISC_POINTS)))
           for k in range(DISC_POINTS)]
    return db.Polygon(pts)


def lu_b_violations(path, cell_name=None, limit_um=LU_B_UM):
    """Places (x, y in um, the lower left of each part) of N+Activ outside NWell that lie
    farther than limit_um from every substrate tie of the cell."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as err:
        raise MeasError(f"{p}: cannot read: {err}") from None
    name = cell_name or p.stem
    cell = layout.cell(name)
    if cell is None:
        raise MeasError(f"{p}: no cell {name}")
    activ = _region(layout, cell, ACTIV)
    if activ.is_empty():
        raise MeasError(f"{p}: cell {name} has no Activ")
    psd = _region(layout, cell, PSD)
    nwell = _region(layout, cell, NWELL)
    ties = (activ & psd) - nwell
    nact = (activ - psd) - nwell
    if nact.is_empty():
        return []
    radius = round(limit_um / layout.dbu)
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(_disc(radius), False))
    far = (nact - reach.merged()).merged()
    out = []
    for poly in far.each():
        box = poly.bbox()
        out.append((round(box.left * layout.dbu, 3), round(box.bottom * layout.dbu, 3)))
    return sorted(out)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python -m meas.latchup CELL.gds ...")
    failed = False
    for path in argv[1:]:
        try:
            places = lu_b_violations(path)
        except MeasError as err:
            print(f"LU.b ERROR {err}")
            failed = True
            continue
        name = Path(path).stem
        if places:
            failed = True
            shown = ", ".join(f"({x}, {y})" for x, y in places[:4])
            print(f"LU.b FAIL {name}: {len(places)} parts of N+Activ farther than "
                  f"{LU_B_UM} um from a substrate tie, at {shown}")
        else:
            print(f"LU.b pass {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
