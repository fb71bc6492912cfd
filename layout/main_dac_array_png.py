# doc/main_dac_array.png from the built GDS, run from the project root after make layout:
# klayout -zz -r layout/main_dac_array_png.py
import os

import pya

view = pya.LayoutView()
view.load_layout("build/layout/main_dac_array.gds", True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options("doc/main_dac_array.png", 600, 1150, 0, 0, 0, pya.DBox(), False)
