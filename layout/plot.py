# Picture of a drawn block from its GDS, with device names, port names and a scale bar
import os
import pya

view = pya.LayoutView()
view.load_layout(source, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "2")
view.set_config("text-lazy-rendering", "false")

cellview = view.cellview(0)
layout = cellview.layout()
top = cellview.cell
box = top.dbbox()
size = max(box.width(), box.height()) / 60.0

# The block's own labels are redrawn as text on spare layers, device names
# from the MARK lines of the layout log, port names from the top cell.
names = {(255, 0): "#000000", (255, 1): "#1030c0"}
marks = globals().get("marks", "")
if marks and os.path.exists(marks):
    layer = layout.layer(255, 0)
    for line in open(marks):
        fields = line.split()
        if len(fields) == 4 and fields[0] == "MARK":
            text = pya.DText(fields[1], pya.DTrans(float(fields[2]), float(fields[3])))
            text.size = size
            text.halign = pya.HAlign.HAlignCenter
            text.valign = pya.VAlign.VAlignCenter
            top.shapes(layer).insert(text)

# A port name that lands on another one moves down a line.
ports = layout.layer(255, 1)
port_size = size * 0.6
placed = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype not in (2, 25) or info.layer == 255:
        continue
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        text = shape.dtext
        x, y = text.x, text.y
        span = 0.7 * port_size * len(text.string)
        while any(x < u + w and u < x + span and y < v + port_size and v < y + port_size
                  for u, v, w in placed):
            y -= 1.1 * port_size
        placed.append((x, y, span))
        text.trans = pya.DTrans(x, y)
        text.size = port_size
        text.halign = pya.HAlign.HAlignLeft
        text.valign = pya.VAlign.VAlignBottom
        top.shapes(ports).insert(text)

view.add_missing_layers()
shown = {
    (31, 0): "#a0c8a0", (1, 0): "#40a040", (5, 0): "#d04040", (128, 0): "#a040a0",
    (8, 0): "#4060e0", (10, 0): "#e0a020", (30, 0): "#20a0a0", (50, 0): "#a06020",
    (67, 0): "#808080", (126, 0): "#c0c0ff", (134, 0): "#e0c0e0", (36, 0): "#ff80c0",
}
shown.update(names)
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in shown
    if key in shown:
        props.fill_color = props.frame_color = int(shown[key][1:], 16)
        props.dither_pattern = 5
    view.set_layer_properties(layer, props)
    layer.next()

# a scale bar of a round length under the lower left corner
length = 10.0 if box.width() < 150 else 20.0
bar = pya.Annotation()
bar.p1 = pya.DPoint(box.left, box.bottom - 2 * size)
bar.p2 = pya.DPoint(box.left + length, box.bottom - 2 * size)
bar.style = pya.Annotation.StyleRuler
bar.fmt = f"{length:g} um"
view.insert_annotation(bar)

view.max_hier()
view.zoom_box(pya.DBox(box.left - size, box.bottom - 4 * size, box.right + 5 * size, box.top + 2 * size))
view.save_image(target, int(width), int(height))
