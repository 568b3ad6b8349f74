import os

import pya

gds = globals().get("gds", "build/block/results/sky130hd/aon_bridge/base/6_final.gds")
png = globals().get("png", "build/block/aon_bridge.png")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.expandvars("$FLOW_HOME/platforms/sky130hd/sky130hd.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1600, 1600)
print(f"wrote {png}")
