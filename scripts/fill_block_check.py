# Fill blockage check
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: fill_block_check.py LAYOUT.gds")

# read the layout
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
outline = db.Region(top.bbox())


def shapes(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


# require metal fill blockage over the whole core
failed = False
for name, layer, datatype in [("met1", 62, 24), ("met2", 105, 52), ("met3", 107, 24),
                              ("met4", 112, 4), ("met5", 117, 4)]:
    open_area = (outline - shapes(layer, datatype)).area() / 1e6
    print(f"fill_block_check: {name} blockage leaves {open_area:.3f} um2 of the core open")
    failed |= open_area > 0.0

# require diffusion and poly fill blockage over every capacitor unit
units = shapes(89, 44).with_bbox_width(8000, 10000, False)
open_area = (units - shapes(22, 24)).area() / 1e6
print(f"fill_block_check: {units.count()} array units, {open_area:.3f} um2 of them without FOM blockage")
failed |= units.count() != 36 or open_area > 0.0

if failed:
    sys.exit("fill_block_check: the fill blockage is incomplete")
print("fill_block_check: passed")
