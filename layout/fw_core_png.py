# ============================================================================
# fw_core_png.py : picture of the fw_core layout for the docs
# ============================================================================
# Generates doc/fw_core_layout.png from build/layout/fw_core.gds (make
# layout-png). The kit's text and marker layers are hidden.

import os

import klayout.lay as lay

GDS = "build/layout/fw_core.gds"
PNG = "doc/fw_core_layout.png"
HIDDEN = {(63, 0), (51, 0), (52, 0), (8, 25), (10, 25), (30, 25), (8, 2), (10, 2), (30, 2), (5, 2)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 700, 700)
print(f"fw_core_png.py: generated {PNG} from {GDS}")
