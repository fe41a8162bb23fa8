# magic writes rppd without EXTBlock: draw it 0.18 um around the resistor's poly and body, in
# the resistor's own cell, where the extraction looks for it
import klayout.db as db

layout = db.Layout()
layout.read(gds)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(body))
    if not bodies.is_empty():
        region = (db.Region(cell.shapes(poly)) + bodies).merged().interacting(bodies)
        cell.shapes(block).insert(region.sized(180).sized(155).sized(-155))
layout.write(gds)
