# Picture of the drawn ra: klayout -zz -r layout/plot.py -rd gds=build/layout/ra.gds -rd png=doc/ra_layout.png
import pya

colours = {
    (31, 0): 0xb0e0b0,   # NWell
    (1, 0): 0x40a040,    # Activ
    (5, 0): 0xd03030,    # GatPoly
    (8, 0): 0x3050d0,    # Metal1
    (10, 0): 0xc040c0,   # Metal2
    (30, 0): 0x20a0a0,   # Metal3
    (50, 0): 0xa06020,   # Metal4
    (28, 0): 0xd08080,   # SalBlock over the poly resistors
    (36, 0): 0xe09020,   # MIM
    (126, 0): 0x707070,  # TopMetal1
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = {31: 1, 126: 1, 36: 9}.get(layer, 5)
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 640)
