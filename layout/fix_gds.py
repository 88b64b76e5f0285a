# ----------------------------------------------------------------------
# fix_gds.py  Resistor implant layers missing from Magic's GDS
# ----------------------------------------------------------------------

"""Adds EXTBlock and the implants that Magic leaves out of rppd and rhigh.

Magic writes the kit's poly resistors without EXTBlock (111/0), leaves a
hole in pSD (14/0) over the body inside the tie ring, and writes rhigh
without nSD (7/0).  Without them extraction finds no resistor, while the
KLayout DRC deck reports nothing.  The generator's cells are recognised
by name.

Usage: fix_gds.py MAGIC_GDS FIXED_GDS
"""

import sys

import klayout.db as db

POLYRES  = (128, 0)
GATPOLY  = (5, 0)
PSD      = (14, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)

# EXTBlock grows the resistor's poly by this much (um)
EXTBLOCK_GROW = 0.18


def fix(layout):
    """Adds the layers to every rppd and rhigh cell; returns their count."""
    index = {name: layout.layer(*name) for name in (POLYRES, GATPOLY, PSD, NSD, EXTBLOCK)}
    grow = int(round(EXTBLOCK_GROW / layout.dbu))
    fixed = 0
    for cell in layout.each_cell():
        high = cell.name.startswith("rhigh_")
        if not (high or cell.name.startswith("rppd_")):
            continue
        body = db.Region(cell.shapes(index[POLYRES]))
        if body.is_empty():
            raise SystemExit(f"fix_gds: {cell.name} has no PolyRes body")
        poly = db.Region(cell.shapes(index[GATPOLY])).interacting(body.sized(1))
        block = (body + poly).merged().sized(grow)
        cell.shapes(index[EXTBLOCK]).insert(block)
        implant = db.Region(cell.shapes(index[PSD]))
        cell.shapes(index[PSD]).insert(db.Region(implant.bbox()) - implant)
        if high:
            cell.shapes(index[NSD]).insert(block)
        fixed += 1
    return fixed


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    layout = db.Layout()
    layout.read(argv[1])
    fixed = fix(layout)
    if fixed == 0:
        raise SystemExit(f"fix_gds: no rppd or rhigh cell in {argv[1]}")
    layout.write(argv[2])
    print(f"fix_gds: {fixed} resistor cells fixed in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
