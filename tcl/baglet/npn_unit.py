# KLayout batch script: one npn13G2 from the kit's PCell, flattened into a
# cell of its own name, and a Tcl file beside it with its box and pin shapes.
# Called as klayout -zz -r npn_unit.py -rd nx=N -rd out=FILE.gds
import pya

nx = int(nx)
layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
if device is None:
    raise SystemExit("npn_unit: the kit's library SG13_dev has no npn13G2")

unit = layout.create_cell(f"npn13G2_nx{nx}")
unit.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
unit.flatten(True)
layout.cleanup()

# PIN SHAPES
# The PCell marks C and B on Metal1 pin (8/2) and E on Metal2 pin (10/2),
# with the terminal names as text on 63/0.
texts = []
for shape in unit.shapes(layout.layer(63, 0)).each():
    if shape.is_text():
        texts.append((shape.text.string, shape.text.trans.disp))

pins = {}
for layer in ((8, 2), (10, 2)):
    for shape in unit.shapes(layout.layer(*layer)).each():
        box = shape.bbox()
        for name, point in texts:
            if name in ("C", "B", "E") and box.contains(point):
                pins[name] = (layer, box)
if sorted(pins) != ["B", "C", "E"]:
    raise SystemExit(f"npn_unit: pins found {sorted(pins)}, expected B, C and E")


def um(value):
    return f"{value * layout.dbu:.3f}"


def box_words(box):
    return " ".join(um(v) for v in (box.left, box.bottom, box.right, box.top))


with open(out.replace(".gds", ".tcl"), "w") as file:
    file.write(f"bbox {{{box_words(unit.bbox())}}}\n")
    for name in ("C", "B", "E"):
        layer, box = pins[name]
        metal = "metal1" if layer == (8, 2) else "metal2"
        file.write(f"{name} {{{metal} {box_words(box)}}}\n")

layout.write(out)
