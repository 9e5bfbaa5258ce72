# ============================================================================
# extblock.py    Adds EXTBlock to the rppd cells of a GDS
# ============================================================================

import sys

import klayout.db as db

PSD      = (14, 0)
EXTBLOCK = (111, 0)
GROW_X   = 20          # nm

# Magic writes rppd without EXTBlock, which the kit's LVS needs to see the
# device. It is drawn as the cell's pSD grown 20 nm in x.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

fixed = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(psd)).sized(GROW_X, 0)
    cell.shapes(extblock).insert(region)
    fixed += 1

if fixed == 0:
    sys.exit(f"{path}: no rppd cell found")
layout.write(path)
print(f"{path}: EXTBlock added to {fixed} rppd cells")
