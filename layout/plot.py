# Picture of a drawn block from its GDS
import pya

view = pya.LayoutView()
view.load_layout(source, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
shown = {
    (31, 0): "#a0c8a0", (1, 0): "#40a040", (5, 0): "#d04040", (128, 0): "#a040a0",
    (8, 0): "#4060e0", (10, 0): "#e0a020", (30, 0): "#20a0a0", (50, 0): "#a06020",
    (67, 0): "#808080", (126, 0): "#c0c0ff", (36, 0): "#ff80c0",
}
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
view.max_hier()
view.zoom_fit()
view.save_image(target, int(width), int(height))
