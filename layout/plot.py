import os

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/layout/goose_driver.gds", True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# the thick-oxide marker covers the whole cell and would hide the devices
for layer in view.each_layer():
    if layer.source_layer == 75 and layer.source_datatype == 20:
        layer.visible = False

view.zoom_fit()
view.save_image("doc/goose_driver.png", 640, 1000)
