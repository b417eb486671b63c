# ----------------------------------------------------------------------------
# npn.py  npn13G2 cells from the kit's KLayout PCells
# ----------------------------------------------------------------------------
# Magic's own npn generator writes GDS that the kit's DRC deck refuses, so the
# bipolar cells come from the kit's PCells and Magic reads them read-only.
# Run as: klayout -zz -rd out=FILE -r layout/npn.py, with KLAYOUT_PATH set to
# the kit's klayout folder.

import pya

EMITTERS = (1, 6, 10)

layout = pya.Layout()
layout.technology_name = "sg13g2"

for count in EMITTERS:
    variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count})
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    static.name = f"npn13g2_nx{count}"
    layout.delete_cell(variant.cell_index())

layout.write(out)
