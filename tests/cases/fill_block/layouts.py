# Fill blockage test layouts
import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: layouts.py CASE OUT.gds")
case, path = sys.argv[1], sys.argv[2]

# draw a 6 x 6 array of 8.8 um capm units at a 15 um pitch and two 5 um capacitors
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
capm = layout.layer(89, 44)
block = layout.layer(22, 24)
count = 35 if case == "short" else 36
for index in range(count):
    x, y = 15000 * (index % 6), 15000 * (index // 6)
    top.shapes(capm).insert(db.Box(x, y, x + 8800, y + 8800))
for x in (100000, 110000):
    top.shapes(capm).insert(db.Box(x, 0, x + 5000, 5000))

# cover the array, less one unit's corner where asked
top.shapes(block).insert(db.Box(-1000, -1000, 85000, 85000))
if case == "one_open":
    top.shapes(block).insert(db.Box(70000, 70000, 90000, 90000))
    region = db.Region(top.begin_shapes_rec(block)) - db.Region(db.Box(75000, 75000, 76000, 76000))
    top.clear(block)
    top.shapes(block).insert(region)
layout.write(path)
print(f"layouts: wrote {case} to {path}")
