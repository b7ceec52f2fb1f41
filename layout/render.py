import sys
import klayout.lay as lay

gds, png, width, height = sys.argv[1], sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds)
view.max_hier()
colors = {(67, 20): 0xa0a0a0, (68, 20): 0x4040ff, (69, 20): 0x40c040, (70, 20): 0xe08020,
          (71, 20): 0xc040c0, (89, 44): 0xe04040}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    key = (props.source_layer, props.source_datatype)
    props.visible = key in colors
    if props.visible:
        props.fill_color = props.frame_color = colors[key]
        props.dither_pattern = 5
    view.set_layer_properties(layer, props)
    layer.next()
view.zoom_fit()
view.save_image(png, width, height)
