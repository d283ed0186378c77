# ============================================================================
# extblock.py   EXTBlock over every rppd of a GDS, in place
# ============================================================================

import sys

import klayout.db as db

GATPOLY   = (5, 0)
POLYRES   = (128, 0)
ACTIV     = (1, 0)
PSD       = (14, 0)
SALBLOCK  = (28, 0)
EXTBLOCK  = (111, 0)
ENCLOSURE = 0.18
SPACE     = 0.31


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# The deck finds an rppd body as GatPoly or PolyRes under pSD and SalBlock,
# away from Activ, and wants EXTBlock around the whole poly that carries it,
# heads included. Neighbouring segments closer than the EXTBlock space are
# merged.
def add_extblock(layout, cell):
    dbu = layout.dbu
    poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
    bodies = poly & region(layout, cell, PSD) & region(layout, cell, SALBLOCK)
    bodies = bodies.not_interacting(region(layout, cell, ACTIV))
    if bodies.is_empty():
        return 0
    resistors = poly.interacting(bodies)
    grow = int(round(ENCLOSURE / dbu))
    close = int(round(SPACE / dbu / 2.0)) + 1
    block = resistors.sized(grow).merged().sized(close).sized(-close)

    target = cell.shapes(layout.layer(*EXTBLOCK))
    block = (block + db.Region(target)).merged()
    target.clear()
    target.insert(block)
    return bodies.count()


def main(paths):
    if not paths:
        sys.exit("usage: extblock.py FILE.gds ...")
    for path in paths:
        layout = db.Layout()
        layout.read(path)
        count = sum(add_extblock(layout, cell) for cell in layout.top_cells())
        layout.write(path)
        print(f"{path}: EXTBlock over {count} rppd bodies")


if __name__ == "__main__":
    main(sys.argv[1:])
