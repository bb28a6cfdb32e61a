"""Render the sensing core GDS to a PNG (generated, not drawn by hand)."""
import sys

import klayout.lay as lay

WIDTH_PX = 1200
SHOWN = {1: "Activ", 5: "GatPoly", 8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 31: "NWell", 128: "PolyRes"}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()

# keep the drawing layers only, so the rendering stays readable
iterator = view.begin_layers()
while not iterator.at_end():
    layer = iterator.current()
    if layer.source_layer not in SHOWN or layer.source_datatype != 0:
        layer.visible = False
        view.set_layer_properties(iterator, layer)
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
height = round(WIDTH_PX * box.height() / box.width())
view.save_image_with_options(png, WIDTH_PX, height, 0, 0, 0, box, False)
print(f"{png}: {WIDTH_PX} x {height} px from {gds}")
