# ============================================================================
# extblock.py  adds EXTBlock to the rppd cells of a Magic GDS
# ============================================================================

# Magic writes rppd without EXTBlock (111/0), so neither the kit's decks nor
# Magic reading the GDS back see a resistor. Each rppd unit cell gets
# EXTBlock over its pSD.

import sys

import klayout.db as db

SALBLOCK = (28, 0)
PSD      = (14, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
salblock = layout.layer(*SALBLOCK)
psd      = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

for cell in layout.each_cell():
    if not cell.name.startswith("rppd") or cell.shapes(salblock).is_empty():
        continue
    cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).bbox())
    print(f"EXTBlock added to {cell.name}")

layout.write(path)
