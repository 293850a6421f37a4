# ============================================================================
# extblock.py    EXTBlock over the rppd resistors of Magic's GDS
# ============================================================================
# Magic writes no EXTBlock (111/0), without which the kit's LVS and signoff
# take an rppd for bare poly. The block is the resistor's pSD, as the kit's
# PCell draws it.
import klayout.db as db

layout = db.Layout()
layout.read(source)
psd = layout.layer(14, 0)
resistor = layout.layer(128, 0)
block = layout.layer(111, 0)

for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(resistor))
    if not bodies.is_empty():
        cell.shapes(block).insert(db.Region(cell.shapes(psd)).interacting(bodies))

layout.write(target)
