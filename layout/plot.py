# ------------------------------------------------------------------
# plot.py    PNG of a drawn block
# ------------------------------------------------------------------
#
# usage: $PYTHON_EXE layout/plot.py GDS PNG [WIDTH HEIGHT]

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) > 3 else (1600, 500)
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# the top metals, MIM capacitors and the passivation hide the devices,
# so they are left out
hidden = {"Metal5", "TopMetal1", "TopMetal2", "Passiv", "Via4", "TopVia1", "TopVia2", "MIM", "Vmim"}
for layer in view.each_layer():
    if layer.source_name in hidden or layer.name.split(".")[0] in hidden:
        layer.visible = False

view.save_image(png, width, height)
