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
    if any(word in properties.name.lower() for word in hidden):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()
view.set_config("background-color", "#ffffff")
# The longer side 1000 pixels, so a tall cell's picture stays small.
bounds = view.cellview(0).layout().top_cell().dbbox()
scale = 1000 / max(bounds.width(), bounds.height())
view.save_image(png, round(scale * bounds.width()), round(scale * bounds.height()) + 40)
