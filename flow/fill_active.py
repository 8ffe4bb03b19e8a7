# Activ and GatPoly fill

import sys

import pya

SEAL = pya.LayerInfo(39, 0)
FILLS = {"Activ": pya.LayerInfo(1, 22), "GatPoly": pya.LayerInfo(5, 22)}
DENSITY_LAYERS = {
    "Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
}


def fail(message):
    print(f"fill_active: {message}", file=sys.stderr)
    sys.exit(1)


for name in ("in_gds", "out_gds", "macro"):
    if name not in globals():
        fail(f"missing -rd {name}")

# Load the block into a hidden view, where the kit's macro looks for it
window = pya.Application.instance().main_window()
window.load_layout(in_gds, 0)
view = pya.CellView.active()
layout = view.layout()
top = view.cell
if layout.find_layer(SEAL) is not None:
    fail(f"{in_gds} already holds EdgeSeal shapes")

# Frame the die with a temporary EdgeSeal ring
# The kit's generator fills only the hole of an EdgeSeal ring, which a block
# does not have. A ring just outside the die makes the die the fill area, and
# it is deleted again before the GDS is written.
die = top.bbox()
print(f"fill_active: filling {top.name}, die {die.to_dtype(layout.dbu)}")
ring = pya.Region(die.enlarged(pya.Vector(1000, 1000))) - pya.Region(die)
seal = layout.layer(SEAL)
top.shapes(seal).insert(ring)

# Run the kit's Activ and GatPoly generator
pya.Macro(macro).run()

layout.delete_layer(seal)

# Count the new fill
for name, info in FILLS.items():
    index = layout.find_layer(info)
    if index is None:
        fail(f"the generator placed no {name} fill")
    fill = pya.Region(top.begin_shapes_rec(index))
    print(f"fill_active: {name} fill {fill.area() * layout.dbu ** 2:.0f} um^2")

# Report each layer's density over the die, drawing and fill together
for name, number in DENSITY_LAYERS.items():
    shapes = pya.Region()
    for datatype in (0, 22):
        index = layout.find_layer(pya.LayerInfo(number, datatype))
        if index is not None:
            shapes += pya.Region(top.begin_shapes_rec(index))
    shapes.merge()
    print(f"fill_active: {name} density {100 * shapes.area() / die.area():.1f} %")

layout.write(out_gds)
print(f"fill_active: wrote {out_gds}")
