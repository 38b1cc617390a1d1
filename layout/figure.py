# ============================================================================
# layout/figure.py      PNG of the buffer core layout
# ============================================================================
#
# klayout -zz -r layout/figure.py -rd gds=build/layout/cislane_buffer.gds -rd out=FILE.png

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
layer_properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(out, 1200, 900)
