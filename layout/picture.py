import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Implants and markers hide the devices at this scale
hidden = {"npc", "nsdm", "psdm", "lvtn", "hvtp", "areaid", "boundary", "prBoundary", "pwell"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if any(name in (node.name or node.source) for name in hidden):
        node.visible = False
    iterator.next()

view.save_image(png, 1400, 1100)
