# ---------------------------------------------------------------------------
# layout_png.py            fold_core layout picture for the documents
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/fold_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/fold_core_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# 1200 px across keeps the file well under 200 kB
view.save_image(png, 1200, 460)
print(png)
