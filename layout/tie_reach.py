# Substrate-tie reach of the drawn cells: N+ diffusion farther than 20 um from a substrate tie
#
# The kit's latch-up rule LU.b sets 20 um as the largest space from any part of N+ Activ
# outside NWell to a substrate tie (P+ Activ outside NWell). The kit's KLayout deck flags an
# N+ shape only when no part of it lies within reach, so a tall device or a long row whose far
# part is out of reach passes there. This check flags every part that is out of reach.
#
# Reach is grown from the ties by a 256-sided polygon whose corners lie on the 20 um circle
# (Minkowski sum), so the reach it allows falls short of 20 um by at most 2 nm between corners
# and exceeds it by under 1 nm where a corner is rounded to the grid.

import math
import os
import sys

import klayout.db as db

REACH = 20.0
SIDES = 256
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "nSD_block": (7, 21), "NWell": (31, 0)}


class ReachError(Exception):
    pass


def read(path, cell_name):
    """The named cell of a GDS file; an unreadable file or a missing cell is an error."""
    if not os.path.isfile(path):
        raise ReachError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ReachError(f"{path} cannot be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise ReachError(f"{path} holds no cell {cell_name}")
    return layout, cell


def out_of_reach(layout, cell, reach=REACH):
    """Boxes, in um, of the parts of N+ Activ outside NWell farther than reach from a substrate tie."""
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    activ = region("Activ")
    if activ.is_empty():
        raise ReachError(f"{cell.name} has no Activ")
    substrate = db.Region(cell.bbox()) - region("NWell")
    n_plus = (activ - (region("pSD") + region("nSD_block"))) & substrate
    ties = (activ & region("pSD")) & substrate

    radius = reach / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    grown = ties.minkowski_sum(circle).merged()
    far = (n_plus - grown).merged()
    dbu = layout.dbu
    return sorted((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
                  for box in (polygon.bbox() for polygon in far.each()))


def main(folder, cells):
    failed = 0
    for name in cells:
        path = os.path.join(folder, f"{name}.gds")
        try:
            layout, cell = read(path, name)
            parts = out_of_reach(layout, cell)
        except ReachError as error:
            print(f"tie_reach: {name}: check did not run: {error}")
            failed += 1
            continue
        places = ", ".join(f"({(x1 + x2) / 2:.3f}, {(y1 + y2) / 2:.3f})" for x1, y1, x2, y2 in parts)
        print(f"tie_reach: {name}: {len(parts)} parts of N+ Activ outside NWell farther than "
              f"{REACH:.1f} um from a substrate tie" + (f", at {places}" if parts else ""))
        failed += bool(parts)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: tie_reach.py GDS_FOLDER CELL...")
    sys.exit(main(sys.argv[1], sys.argv[2:]))
