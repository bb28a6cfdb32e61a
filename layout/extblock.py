"""Add EXTBlock (111/0) over every rppd of a Magic GDS, which Magic leaves out."""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
extblock = layout.layer(*EXTBLOCK)
grow = round(GROW_UM / layout.dbu)

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))
    cell.shapes(extblock).insert(region.sized(grow).merged())
    count += 1

if count == 0:
    sys.exit(f"{path}: no rppd found")
layout.write(path)
print(f"{path}: EXTBlock over {count} rppd")
