import glob
import os

import klayout.lay as lay

for gds in sorted(glob.glob("build/layout/goose_*.gds")):
    name = os.path.splitext(os.path.basename(gds))[0]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # the thick-oxide marker covers the whole cell and would hide the devices
    for layer in view.each_layer():
        if layer.source_layer == 75 and layer.source_datatype == 20:
            layer.visible = False

    view.zoom_fit()
    box = view.box()
    width = 640 if box.height() >= box.width() else 1000
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.save_image(f"doc/{name}.png", width, min(height, 1400))
