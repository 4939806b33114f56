import pya

# LAYERS
# (layer, datatype, colour, dither pattern), drawn bottom to top
LAYERS = [
    (31, 0, 0xc8e6c8, 1),   # NWell
    (1, 0, 0x2e8b57, 5),    # Activ
    (14, 0, 0xe0b000, 9),   # pSD
    (5, 0, 0xd03030, 1),    # GatPoly
    (8, 0, 0x3050d0, 3),    # Metal1
    (10, 0, 0xa040c0, 2),   # Metal2
    (30, 0, 0xe07020, 4),   # Metal3
    (50, 0, 0x208080, 6),   # Metal4
    (67, 0, 0x606060, 7),   # Metal5
]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.clear_layers()
for layer, datatype, colour, pattern in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 1400, 560, 0, 0, 0, pya.DBox(), False)
