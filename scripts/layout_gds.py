import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Magic writes rhigh without nSD and EXTBlock. The kit's own rhigh draws
# both over its pSD, so copy the pSD of every resistor cell.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
polyres = layout.layer(*POLYRES)
targets = [layout.layer(*NSD), layout.layer(*EXTBLOCK)]
fixed = 0
for cell in layout.each_cell():
    if cell.shapes(polyres).is_empty():
        continue
    for target in targets:
        cell.shapes(target).insert(cell.shapes(psd))
    fixed += 1
layout.write(path)
print(f"layout: nSD and EXTBlock added to {fixed} resistor cells")
