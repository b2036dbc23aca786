import os
import sys

import klayout.lay

gds, png = sys.argv[1], sys.argv[2]
view = klayout.lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
# Implant and marker layers hide the devices at this scale.
hidden = {"nsdm", "psdm", "lvtn", "npc", "hvtp", "areaid", "cfom", "cp1m"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    name = properties.name.split(".")[0].split(" ")[0].lower()
    if any(word in properties.name.lower() for word in hidden):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()
view.set_config("background-color", "#ffffff")
view.save_image(png, 900, 940)
