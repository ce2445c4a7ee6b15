import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The kit's PCell draws EXTBlock over its pSD and SalBlock, and rule Rppd.d
# wants it 0.18 um outside the resistor's poly, ends included.
ENCLOSURE_UM = 0.18


def region(layout, cell, layer, local=False):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    if local:
        return db.Region(cell.shapes(index))
    return db.Region(cell.begin_shapes_rec(index))


def bodies(layout, cell, local=False):
    body = region(layout, cell, POLYRES, local) & region(layout, cell, PSD, local)
    body &= region(layout, cell, SALBLOCK, local)
    return body - region(layout, cell, NSD, local)


# EXTBlock goes into the cell that holds the resistor body, because Magic
# reads each cell's layers on their own and finds no rppd where the marker
# sits in a parent cell.
def add_extblock(layout, cell):
    poly = region(layout, cell, GATPOLY, True) + region(layout, cell, POLYRES, True)
    poly.merge()
    psd = region(layout, cell, PSD, True)
    salblock = region(layout, cell, SALBLOCK, True)

    # Magic leaves a resistor's pSD out of the second GDS write of a cell in
    # one session. Stop here, because the body would pass DRC as plain poly.
    bare = (region(layout, cell, POLYRES, True) & salblock) - psd
    if not bare.is_empty():
        box = bare.bbox()
        sys.exit(f"fixup.py: {cell.name} has a poly resistor without pSD at "
                 f"({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) um; "
                 "write the cell once per Magic session")

    body = bodies(layout, cell, True)
    if body.is_empty():
        return 0

    grow = int(round(ENCLOSURE_UM / layout.dbu))
    extblock = (poly.interacting(body) & psd).sized(grow)
    extblock += salblock.interacting(body)
    extblock.merge()
    extblock -= region(layout, cell, EXTBLOCK, True)
    if extblock.is_empty():
        return 0

    cell.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    return body.count()


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fixup.py IN.gds OUT.gds")
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        sys.exit(f"fixup.py: no input layout {source}")

    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"fixup.py: cannot read {source}: {error}")
    if layout.cells() == 0:
        sys.exit(f"fixup.py: {source} holds no cell")

    for cell in layout.each_cell():
        add_extblock(layout, cell)
    added = 0
    for top in layout.top_cells():
        drawn = bodies(layout, top)
        bare = drawn - region(layout, top, EXTBLOCK)
        if not bare.is_empty():
            sys.exit(f"fixup.py: {top.name} has rppd bodies that lie in no one "
                     "cell whole, and were left without EXTBlock")
        added += drawn.count()

    folder = os.path.dirname(target)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(target)
    print(f"fixup.py: wrote {target}, EXTBlock added over {added} rppd bodies")


if __name__ == "__main__":
    main(sys.argv)
