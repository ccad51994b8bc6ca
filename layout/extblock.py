# Adds EXTBlock over every rppd body, which Magic leaves out of its GDS
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(body))
        cell.shapes(block).insert(region)
layout.write(sys.argv[1])
