# Layout pictures
# KLayout runs this (klayout -zz -r layout/picture.py -rd gds=... -rd png=...), because Magic plots nothing without a display.

import os
import pya

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, int(width), int(height))
