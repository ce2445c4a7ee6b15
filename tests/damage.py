import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)

MODES = ("no-ring", "ring-gap", "no-ring-contacts", "no-tie", "no-left-dummy",
         "no-right-dummy", "no-vss-label")


def usage():
    sys.exit(f"damage.py: usage: damage.py {'|'.join(MODES)} INPUT OUTPUT")


def local(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


# The ring is taken as the Activ with pSD of the top cell itself, because
# every device sits in a unit cell below it.
def ring_of(layout, top):
    ring = local(layout, top, ACTIV) & local(layout, top, PSD)
    ring.merge()
    if ring.is_empty():
        sys.exit(f"damage.py: {top.name} has no ring in its top cell")
    outer = ring.bbox()
    hull = db.Region(outer)
    inner = (hull - ring).bbox()
    return ring, outer, inner


def cut(layout, top, region):
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        kept = db.Region(shapes) - region
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            if (region & spot).is_empty():
                shapes.insert(text)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in MODES:
        usage()
    mode, source, target = sys.argv[1:]

    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    ring, outer, inner = ring_of(layout, top)
    um = int(round(1 / layout.dbu))

    if mode == "no-ring":
        cut(layout, top, ring)

    elif mode == "ring-gap":
        middle = (outer.left + outer.right) // 2
        cut(layout, top, db.Region(db.Box(middle - um, inner.top, middle + um, outer.top)))

    elif mode == "no-ring-contacts":
        shapes = top.shapes(layout.find_layer(*CONT))
        kept = db.Region(shapes) - ring
        shapes.clear()
        shapes.insert(kept)

    elif mode == "no-tie":
        # Only Metal1 is cut, in a strip just inside the ring on each side,
        # where the straps cross the gap between ring and rail.
        strip = db.Region(db.Box(inner.left, inner.bottom, inner.left + um // 4, inner.top))
        strip += db.Region(db.Box(inner.right - um // 4, inner.bottom, inner.right, inner.top))
        shapes = top.shapes(layout.find_layer(*METAL1))
        kept = db.Region(shapes) - strip
        shapes.clear()
        shapes.insert(kept)

    elif mode == "no-vss-label":
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            for shape in list(shapes.each()):
                if shape.is_text() and shape.text.string == "vss":
                    shapes.erase(shape)

    else:
        instances = sorted(top.each_inst(), key=lambda inst: inst.bbox().left)
        if not instances:
            sys.exit(f"damage.py: {top.name} has no unit instances")
        chosen = instances[0] if mode == "no-left-dummy" else instances[-1]
        chosen.delete()

    layout.write(target)
    print(f"damage.py: wrote {target} ({mode})")


if __name__ == "__main__":
    main()
