# ==============================================================================
# gds_extblock.py  Adds EXTBlock over the rppd resistors of a GDS
# ==============================================================================

# Magic writes rppd without EXTBlock (111/0), and without it neither the kit's
# DRC nor LVS sees a resistor. The block covers the resistor's pSD and its
# poly with 0.2 um to spare (Rppd.d asks 0.18 um).

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

gatpoly = layout.layer(5, 0)
psd = layout.layer(14, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.2 / layout.dbu))

added = 0
for cell in layout.each_cell():
    body = db.Region(cell.shapes(polyres))
    if body.is_empty():
        continue
    poly = (db.Region(cell.shapes(gatpoly)) + body).merged().interacting(body)
    implant = db.Region(cell.shapes(psd)).interacting(body)
    cover = (poly.sized(grow) + implant).merged()
    cell.shapes(extblock).insert(cover)
    added += cover.count()

layout.write(path)
print(f"{path}: {added} EXTBlock shapes")
