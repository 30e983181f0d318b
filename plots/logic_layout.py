
import os
import sys

import klayout.lay as lay

# the routing: met1 to met4, drawing
SHOWN = {(68, 20), (69, 20), (70, 20), (71, 20)}

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layers, props)
    layers.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 700, 700)
