# Magic writes rppd without EXTBlock (111/0). Add it over each resistor's poly, grown
# as the kit's cell grows it, and close the gaps inside an array so that no slit is left.
import klayout.db as db

layout = db.Layout()
layout.read(input)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = (poly | body).merged().interacting(body).sized(180).sized(600).sized(-600)
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(output)
