import sys

import klayout.db as db

# Magic's GDS of an rhigh cell lacks nSD (7/0) and EXTBlock (111/0). Both are drawn over the
# resistor body (PolyRes, 128/0) grown by 0.18 um, as the kit's own output rules would, and merged
# across neighbouring resistors.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
grow = round(0.18 / layout.dbu)
close = round(0.155 / layout.dbu)
body = layout.layer(128, 0)
marks = [layout.layer(7, 0), layout.layer(111, 0)]

count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rhigh"):
        continue
    region = db.Region(cell.shapes(body))
    if region.is_empty():
        continue
    region = region.sized(grow).sized(close).sized(-close)
    for layer in marks:
        cell.shapes(layer).insert(region)
    count += 1

if count == 0:
    sys.exit(f"no rhigh cell in {path}")
layout.write(path)
