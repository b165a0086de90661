import pya

# LAYER COLOURS: layer, datatype, colour, dither pattern
STYLE = [
    (31, 0, 0x80c080, 2),   # NWell
    (1, 0, 0x00a000, 5),    # Activ
    (14, 0, 0xc0a000, 9),   # pSD
    (5, 0, 0xd00000, 5),    # GatPoly
    (6, 0, 0x000000, 0),    # Cont
    (8, 0, 0x0000ff, 3),    # Metal1
    (19, 0, 0x404040, 0),   # Via1
    (10, 0, 0xc000c0, 4),   # Metal2
    (67, 0, 0x00a0a0, 2),   # Metal5
    (36, 0, 0x806000, 9),   # MIM
    (126, 0, 0xff8000, 3),  # TopMetal1
    (8, 25, 0x000000, 1),   # Metal1 text
]

# Run after layout/scct_core.py, from the project root.
view = pya.LayoutView()
view.load_layout("build/gds/scct_core.gds")
view.clear_layers()
for layer, datatype, colour, pattern in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.save_image_with_options("doc/scct_core_layout.png", 1000, 620, 0, 0, 0, pya.DBox(), False)
