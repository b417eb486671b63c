# ----------------------------------------------------------------------------
# extblock.py  EXTBlock over the rppd resistors of a Magic GDS
# ----------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and the kit's LVS then sees no
# resistor. The layer is added over the salicide block and the contact heads,
# as the kit's PCell draws it.

import sys

import klayout.db as db

HEAD_MARGIN = 180      # nm of EXTBlock past the poly heads

layout = db.Layout()
layout.read(sys.argv[1])
poly     = layout.layer(5, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.shapes(salblock))
    if body.is_empty():
        sys.exit(f"{cell.name}: no salicide block")
    heads = db.Region(cell.shapes(poly)).sized(HEAD_MARGIN)
    cell.shapes(extblock).insert((body + db.Region(heads.bbox())).merged())

layout.write(sys.argv[1])
