import pya

# Drawing layers shown, bottom first, with their fill colours
LAYERS = [("NWell", 31, 0x8080c0), ("Activ", 1, 0x00c000), ("GatPoly", 5, 0xd00000), ("Metal1", 8, 0x4080ff),
          ("Metal2", 10, 0xc0a000), ("Metal3", 30, 0xa040c0), ("TopMetal1", 126, 0xf08040)]

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for name, number, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/0@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 560, 560, 0, 1, 0, pya.DBox(), False)
