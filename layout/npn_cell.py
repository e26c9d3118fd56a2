# npn13G2 with Nx = 10 from the kit's KLayout PCell, as a static cell that Magic reads
import sys
import pya

base = f"{pdk}/libs.tech/klayout/python"
sys.path += [base, base + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = pya.Layout()
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 10})
if variant is None:
    raise SystemExit("the kit's npn13G2 PCell is missing")
static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
static.name = "npn13G2_nx10"
layout.delete_cell(variant.cell_index())
layout.write(target)
