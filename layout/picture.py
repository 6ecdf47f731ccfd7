# ----------------------------------------------------------------------------
# picture.py : PNG of a drawn layout for the documents
# ----------------------------------------------------------------------------
# Run as `klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE`, which
# defines gds and png. The kit's layer colours are used.

import os

import pya

WIDTH = 900
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))
