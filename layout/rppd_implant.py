# rppd implant layers
import sys

import klayout.db as db

# Magic writes rppd with neither pSD nor EXTBlock, so both are added here over each
# resistor's poly with 0.2 um of enclosure, gaps between segments filled.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
dbu = layout.dbu
polyres = layout.layer(128, 0)
gatpoly = layout.layer(5, 0)
layers = [layout.layer(14, 0), layout.layer(111, 0)]

for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    poly = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
    cover = poly.sized(round(0.4 / dbu)).sized(round(-0.2 / dbu))
    for layer in layers:
        cell.shapes(layer).insert(cover)
    print(f"rppd_implant: {cell.name}: pSD and EXTBlock over {poly.count()} poly shapes")

layout.write(path)
