# Fill blockage check
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: fill_block_check.py LAYOUT.gds")

# read the layout
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()


def shapes(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()


# require diffusion and poly fill blockage over every capacitor unit
units = shapes(89, 44).with_bbox_width(8000, 10000, False)
open_area = (units - shapes(22, 24)).area() / 1e6
print(f"fill_block_check: {units.count()} array units, {open_area:.3f} um2 of them without FOM blockage")
if units.count() != 36 or open_area > 0.0:
    sys.exit("fill_block_check: the fill blockage is incomplete")
print("fill_block_check: passed")
