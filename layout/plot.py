# lna_core layout plot

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/lna_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Load the layout with the PDK's layer colours
print(f"plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_box(view.cellview(0).cell.dbbox().enlarged(1.0, 1.0))

# Hide the implant, well marker and identification layers
hidden = {"nsdm", "psdm", "npc", "hvtp", "lvtn", "areaid", "pwell", "dnwell", "nwell"}
for layer in view.each_layer():
    name = layer.name.lower()
    if any(name.startswith(prefix) for prefix in hidden):
        layer.visible = False

# Write the picture
view.save_image(png, 1200, 860)
print(f"plot: wrote {png} ({os.path.getsize(png) // 1024} kB)")
