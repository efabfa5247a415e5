# rota_core layout picture

import os
import pya

gds = globals().get("gds", "build/layout/rota_core.gds")
png = globals().get("png", "doc/rota_core_layout.png")

# load the drawing with the PDK's layer colours
print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the implant, marker and pin layers, which only cloud the picture
shown = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44"}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = f"{props.source_layer}/{props.source_datatype}" in shown
    view.set_layer_properties(layers, props)
    layers.next()

# write the whole cell
view.zoom_fit()
view.save_image(png, 1000, 720)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
