# Add the resistor implant layers that Magic leaves out of its GDS
import pya

layout = pya.Layout()
layout.read(source)
psd, extblock, nsd = (layout.layer(number, 0) for number in (14, 111, 7))

# EXTBlock on every poly resistor, and nSD on rhigh as well, both equal to the pSD that Magic draws round the body
found = 0
for cell in layout.each_cell():
    kinds = [kind for kind in ("rppd", "rhigh") if cell.name.startswith(kind + "_")]
    if not kinds:
        continue
    body = pya.Region(cell.shapes(psd))
    if body.is_empty():
        raise SystemExit(f"resistor cell {cell.name} has no pSD")
    cell.shapes(extblock).insert(body)
    if kinds == ["rhigh"]:
        cell.shapes(nsd).insert(body)
    found += 1

if not found:
    raise SystemExit(f"{source} holds no rppd or rhigh cell")
layout.write(target)
