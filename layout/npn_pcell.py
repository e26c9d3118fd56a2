# Write one npn13G2 from the kit's KLayout PCell as a plain GDS cell
import os
import sys

import pya

python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
if variant is None or variant.bbox().empty():
    raise SystemExit("the kit's npn13G2 PCell drew nothing")
cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
cell.name = name
cell.flatten(True)
layout.write(target)
